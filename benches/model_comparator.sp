model_comparator: the comparator between the bandgap and the down-shifter, its tap driven through the divider's source resistance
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

* BANDGAP, COMPARATOR AND DOWN-SHIFTER, AS IN THE TOP
Rpre PRE 0 1k
xcore VDDA 0 VBP VA VB VREF VQ3 ptat_core
xamp  VDDA 0 VA VB VBP KICK error_amp
xsu   VDDA 0 VBP VREF KICK READY startup
xvs   VREF VQ3 0 vref_string
xcmp  VDDA 0 VBP VTAP VREF PRE READY GOOD_A comparator
xld   VCCD 0 GOOD_A READY BOD RDY level_down
Cbod BOD 0 10f
Crdy RDY 0 10f

* WIRE LOADS OF THE TOP
xcw_vbp   VBP    0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcw_vref  VREF   0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xcw_vtap  VTAP   0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcw_gooda GOOD_A 0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcw_ready READY  0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

.save v(VCCD) v(VREF) v(VTAP) v(BOD) v(RDY)
.options method=gear
.end
