.subckt khatrip VDDA VDDIO VCCD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PRESET BOD BOD_IO RDY

* BANDGAP
xcore VDDA VSS VBP VA VB VREF VQ3 ptat_core
xamp  VDDA VSS VA VB VBP KICK error_amp
xsu   VDDA VSS VBP VREF KICK READY startup
xvs   VREF VQ3 VSS vref_string

* TRIP
xdiv  VCCD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP trim_divider
xcmp  VDDA VSS VBP VTAP VREF PRESET READY GOOD_A comparator
xld   VCCD VSS GOOD_A READY BOD RDY level_down

* I/O TRIP
* the same trim code and PRESET; the second down-shifter's RDY output is left open
xdio   VDDIO VCCD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP_IO io_divider
xcmpio VDDA VSS VBP VTAP_IO VREF PRESET READY GOOD_IO_A comparator
xldio  VCCD VSS GOOD_IO_A READY BOD_IO RDY_IO level_down

* WIRE LOADS
* estimated runs of metal 2/3, as MIMs at 2 fF/um2
xcw_vbp     VBP       VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2  $ ~400 um, 20 fF
xcw_vref    VREF      VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7  $ ~300 um, 15 fF
xcw_vtap    VTAP      VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ ~200 um, 10 fF
xcw_gooda   GOOD_A    VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0  $ ~150 um, 8 fF
xcw_ready   READY     VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0  $ ~150 um, 8 fF
* the I/O comparator beside the core's, its divider below it
* VBP's run on to the I/O comparator lies over a VDDA strip, because each 10 fF from VBP to VSS
* costs ~0.5 dB of VDDA rejection at VREF
xcw_vbpio   VBP       VDDA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  $ ~180 um more, 9 fF
xcw_vrefio  VREF      VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  $ ~180 um more, 9 fF
xcw_vtapio  VTAP_IO   VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ ~200 um, 10 fF
xcw_goodio  GOOD_IO_A VSS sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0  $ ~350 um to the down-shifters, 18 fF
xcw_readyio READY     VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ ~200 um more, 10 fF
.ends khatrip
