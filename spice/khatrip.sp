.subckt khatrip VDDA VCCD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PRESET BOD RDY

* BANDGAP
xcore VDDA VSS VBP VA VB VREF VQ3 ptat_core
xamp  VDDA VSS VA VB VBP KICK error_amp
xsu   VDDA VSS VBP VREF KICK READY startup
xvs   VREF VQ3 VSS vref_string

* TRIP
xdiv  VCCD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP trim_divider
xcmp  VDDA VSS VBP VTAP VREF PRESET READY GOOD_A comparator
xld   VCCD VSS GOOD_A READY BOD RDY level_down

* WIRE LOADS
* estimated runs of metal 2/3, as MIMs at 2 fF/um2
xcw_vbp   VBP    VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2  $ ~400 um, 20 fF
xcw_vref  VREF   VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7  $ ~300 um, 15 fF
xcw_vtap  VTAP   VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ ~200 um, 10 fF
xcw_gooda GOOD_A VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0  $ ~150 um, 8 fF
xcw_ready READY  VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0  $ ~150 um, 8 fF
.ends khatrip
