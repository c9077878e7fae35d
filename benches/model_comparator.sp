model_comparator: the two comparators between the bandgap and their down-shifters, each tap driven through its divider's source resistance
.include @HEADER@
.include @NETLIST@

* SUPPLIES
Vvdda vsa 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd})
Rvdda vsa VDDA 10
Cvdda VDDA 0 100n
Vccd vcs 0 dc {vccd}
Rccd vcs VCCD 10
Cccd VCCD 0 10n

* TAP DRIVE
* A level the script alters, with the rail's 0.1 us edge, through 28.5 divider units: the
* tap's Thevenin resistance at code 16 (120 units below, 37.5 above). The units are typed out
* here, because the drawn divider's extracted netlist has no unit subcircuit.
.subckt thevenin_u4 A B VSS
xu0 A  n1 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu1 n1 n2 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu2 n2 n3 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu3 n3 B  VSS sky130_fd_pr__res_high_po w=0.69 l=19
.ends thevenin_u4
Vtap tap_src 0 dc 1.45
Rtap tap_src TAPDRV 10
Ctap TAPDRV 0 10n
xth0 TAPDRV th1 0 thevenin_u4
xth1 th1 th2 0 thevenin_u4
xth2 th2 th3 0 thevenin_u4
xth3 th3 th4 0 thevenin_u4
xth4 th4 th5 0 thevenin_u4
xth5 th5 th6 0 thevenin_u4
xth6 th6 th7 0 thevenin_u4
xth7 th7 VTAP 0 sky130_fd_pr__res_high_po w=0.69 l=19
xth8 th7 VTAP 0 sky130_fd_pr__res_high_po w=0.69 l=19

* I/O TAP DRIVE
* The same through 38 5/6 units of the I/O divider's stripe, within 0.05 units of its tap's
* Thevenin resistance at code 16 (69.5 units below, 87 2/3 units and four switches above).
.subckt io_thevenin_u4 A B VSS
xu0 A  n1 VSS sky130_fd_pr__res_high_po w=0.69 l=28
xu1 n1 n2 VSS sky130_fd_pr__res_high_po w=0.69 l=28
xu2 n2 n3 VSS sky130_fd_pr__res_high_po w=0.69 l=28
xu3 n3 B  VSS sky130_fd_pr__res_high_po w=0.69 l=28
.ends io_thevenin_u4
Vtapio tapio_src 0 dc 1.45
Rtapio tapio_src TAPDRV_IO 10
Ctapio TAPDRV_IO 0 10n
xthio0  TAPDRV_IO thio1 0 io_thevenin_u4
xthio1  thio1 thio2 0 io_thevenin_u4
xthio2  thio2 thio3 0 io_thevenin_u4
xthio3  thio3 thio4 0 io_thevenin_u4
xthio4  thio4 thio5 0 io_thevenin_u4
xthio5  thio5 thio6 0 io_thevenin_u4
xthio6  thio6 thio7 0 io_thevenin_u4
xthio7  thio7 thio8 0 io_thevenin_u4
xthio8  thio8 thio9 0 io_thevenin_u4
xthio9  thio9 thio10 0 sky130_fd_pr__res_high_po w=0.69 l=28
xthio10 thio10 thio11 0 sky130_fd_pr__res_high_po w=0.69 l=28
* half unit
xthio11 thio11 thio12 0 sky130_fd_pr__res_high_po w=0.69 l=28
xthio12 thio11 thio12 0 sky130_fd_pr__res_high_po w=0.69 l=28
* third unit
xthio13 thio12 VTAP_IO 0 sky130_fd_pr__res_high_po w=0.69 l=28
xthio14 thio12 VTAP_IO 0 sky130_fd_pr__res_high_po w=0.69 l=28
xthio15 thio12 VTAP_IO 0 sky130_fd_pr__res_high_po w=0.69 l=28

* BANDGAP, COMPARATORS AND DOWN-SHIFTERS, AS IN THE TOP
Rpre PRE 0 1k
xcore VDDA 0 VBP VA VB VREF VQ3 ptat_core
xamp  VDDA 0 VA VB VBP KICK error_amp
xsu   VDDA 0 VBP VREF KICK READY startup
xvs   VREF VQ3 0 vref_string
xcmp  VDDA 0 VBP VTAP VREF PRE READY GOOD_A comparator
xld   VCCD 0 GOOD_A READY BOD RDY level_down
xcmpio VDDA 0 VBP VTAP_IO VREF PRE READY GOOD_IO_A comparator
xldio  VCCD 0 GOOD_IO_A READY BOD_IO RDY_IO level_down
Cbod BOD 0 10f
Crdy RDY 0 10f
Cbodio BOD_IO 0 10f

* WIRE LOADS OF THE TOP
xcw_vbp   VBP    0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcw_vref  VREF   0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xcw_vtap  VTAP   0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcw_gooda GOOD_A 0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcw_ready READY  0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcw_vbpio   VBP       VDDA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcw_vrefio  VREF      0    sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcw_vtapio  VTAP_IO   0    sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcw_goodio  GOOD_IO_A 0    sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xcw_readyio READY     0    sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.save v(VCCD) v(VREF) v(VTAP) v(BOD) v(RDY) v(VTAP_IO) v(BOD_IO)
* KLU takes about a quarter off the time of this netlist
.options method=gear klu
.end
