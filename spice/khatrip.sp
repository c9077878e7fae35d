* khatrip: core-rail brown-out monitor, top level. It only connects the seven leaf blocks
* (architecture, section 1) and carries the estimated wire loads of the nets that cross the
* block boundaries; no device of its own sets a figure.
*
* Ports: VDDA 3.0-3.6 V analog supply; VCCD 1.5-1.95 V core rail, sensed and supplying the
* divider and down-shifters; VSS shared ground; TRIM[4:0] (VCCD logic) trim code, bit k = 1
* raises the trip by 2^k steps; PRESET (VCCD) forces rail-good for the next falling decision and
* BOD high meanwhile; BOD (VCCD) brown-out; RDY (VCCD) the monitor is valid.
* Inner nets: VBP mirror gate, VA/VB amplifier inputs, VR (= VREF) and VQ3 output branch, KICK
* start-up injection, READY and GOOD_A (0 / VDDA), VTAP divider tap.
.subckt khatrip VDDA VCCD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PRESET BOD RDY
xcore VDDA VSS VBP VA VB VREF VQ3 ptat_core
xamp  VDDA VSS VA VB VBP KICK error_amp
xsu   VDDA VSS VBP VREF KICK READY startup
xvs   VREF VQ3 VSS vref_string
xdiv  VCCD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP trim_divider
xcmp  VDDA VSS VBP VTAP VREF PRESET READY GOOD_A comparator
xld   VCCD VSS GOOD_A READY BOD RDY level_down
* Estimated wire loads (metal 2/3 over substrate, ~0.04 fF/um plus fringe): VBP runs from the
* amplifier to the core mirror, the start-up copy and the comparator's bias copies (~400 um,
* 20 fF); VREF from the output branch to the comparator and the headroom replica (~300 um,
* 15 fF); VTAP from the divider to the comparator (~200 um, 10 fF); GOOD_A and READY cross
* to the down-shifters (~150 um, 8 fF each). Each is a minimum MIM (the kit's 2 fF/um2).
xcw_vbp   VBP    VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcw_vref  VREF   VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xcw_vtap  VTAP   VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcw_gooda GOOD_A VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcw_ready READY  VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
.ends khatrip
