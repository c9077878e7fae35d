monitor: the whole khatrip with its trim logic, driven by benches/monitor.py
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/khatrip.sp
@TRIM_LOGIC@
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vvdda vdda_src 0 pulse(0 @VDDA_TRIM@ 1u 10u 10u 1 2)
Rvdda vdda_src VDDA 10
Cvdda VDDA 0 100n
* rail level set by the script, 0.1 us edges
Vrail rail_src 0 dc @RAIL_TRIM@
Rrail rail_src VCCD 10
Crail VCCD 0 10n
* I/O rail level set by the script, as the rail
Vio io_src 0 dc 3.3
Rio io_src VDDIO 10
Cio VDDIO 0 10n

* TRIM LOGIC INPUTS
* The Verilator build restarts at the second transient, so code_in reaches TRIM there through
* the wrapper's transistor-level mux, with trim_en low.
Vclk clk_src 0 pulse(0 1.62 0.5u 20n 20n 480n 1u)
Rclk clk_src CLK 1k
Vrstn rstn_src 0 pwl(0 0 2u 0 2.02u 1.62)
Rrstn rstn_src RST_N 1k
Vtrimen trimen_src 0 dc 1.62
Rtrimen trimen_src TRIM_EN 1k
* start is high from power-up, because the logic itself waits for RDY
Vstart start_src 0 dc 1.62
Rstart start_src START 1k
Vc0 c0_src 0 dc 0
Rc0 c0_src C0 1k
Vc1 c1_src 0 dc 0
Rc1 c1_src C1 1k
Vc2 c2_src 0 dc 0
Rc2 c2_src C2 1k
Vc3 c3_src 0 dc 0
Rc3 c3_src C3 1k
Vc4 c4_src 0 dc 0
Rc4 c4_src C4 1k

* TRIM LOGIC AND MONITOR
xlogic VCCD 0 CLK RST_N TRIM_EN START C0 C1 C2 C3 C4 BOD RDY T0 T1 T2 T3 T4 PRESET DONE ERR
+ trim_logic_vl
x1 VDDA VDDIO VCCD 0 T0 T1 T2 T3 T4 PRESET BOD BOD_IO RDY khatrip
* BOD_IO's next stage, a standard-cell input
xlbio BOD_IO 0 0 VCCD VCCD bodio_l sky130_fd_sc_hd__buf_1

.save v(VCCD) v(VDDA) v(VDDIO) v(BOD) v(BOD_IO) v(RDY) v(DONE) v(ERR) v(PRESET) v(T0) v(T1) v(T2)
+ v(T3) v(T4) v(x1.VREF)
* KLU takes a quarter off the time of this netlist, with the same trips
.options method=gear klu
.end
