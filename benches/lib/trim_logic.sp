* trim_logic, trim_logic_vl: bench-side wrappers of the trim logic rtl/trim_ctrl.sv for ngspice,
* through XSPICE d_cosim. The flops are behavioural; every net that reaches the analog world
* passes through transistor-level sky130_fd_sc_hd cells on VCCD, so TRIM and PRESET have real
* drive and edges and follow the rail as it moves. The operating-code mux of DR-6
* (trim = trim_en ? search : code_in) and the PRESET gate of DR-5 (preset = trim_en AND the
* preset flop) are the sc_hd cells here too, mux2 and and2 at transistor level: with TRIM_EN
* low, T0..T4 = C0..C4 and PRESET = 0 whatever the co-simulator does.
*
* Two co-simulators, same ports and cells (build both with `make cosim`):
*   trim_logic     Icarus, d_cosim simulation="ivlng", build/cosim/trim_ctrl.vvp
*                  (iverilog -g2012 -Wall -s trim_ctrl -o build/cosim/trim_ctrl.vvp
*                  rtl/trim_ctrl.sv). ONE analysis per ngspice process: libvvp cannot be
*                  restarted, so a second tran prints "This VVP simulation has already run
*                  and can not be reused" and "mismatched XSPICE/co-simulator input counts:
*                  11/0"; its digital outputs then sit at 0, and signoff voids the run.
*                  `stop when time = T` / `resume` inside one tran works (batch .control and
*                  ngspice -p), and alter of sources between them takes effect, but
*                  `option temp` between stop and resume does not change device temperature.
*   trim_logic_vl  Verilator, d_cosim simulation="$ROOT/build/cosim/trim_ctrl_vl.so"
*                  (ngspice vlnggen -- -sv --top-module trim_ctrl_vl
*                  benches/lib/trim_ctrl_vl.v rtl/trim_ctrl.sv, run in build/cosim). The model
*                  restarts at each analysis, so several trans (option temp, alter between
*                  them) run in one process; a later tran starts the logic from its reset
*                  state. Static digital inputs are not re-sent at a new analysis, so a later
*                  tran must not rely on the co-simulator seeing code_in: here code_in
*                  reaches TRIM through the transistor-level mux, which needs TRIM_EN low.
*
* Usage
*   In a deck run by signoff:
*     .include $ROOT/benches/lib/trim_logic.sp
*     xlogic VCCD VSS CLK RST_N TRIM_EN START C0 C1 C2 C3 C4 BOD RDY
*     +      T0 T1 T2 T3 T4 PRESET DONE ERR trim_logic      (or trim_logic_vl)
*   signoff replaces $ROOT in included files too and links the object into the run folder;
*   it also netlists the sky130_fd_sc_hd cells it finds instantiated (buf, mux2, and2) into
*   the run's cells.spice by itself: a deck or configuration that includes the sc_hd spice file
*   as well gets "redefinition of .subckt" warnings.
*   Plain ngspice: replace $ROOT by the project's absolute path in a copy, and .include the
*   kit's models and libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice yourself.
*
* Ports (all VCCD-level, 0 / VCCD):
*   VCCD VSS              core rail and ground; powers the sc_hd cells
*   CLK                   clock from the bench, <= 2 MHz (1 MHz with DECISION_CYCLES = 8);
*                         drive through a resistor with real edges
*   RST_N TRIM_EN START   bench control; C0..C4 the stored code (code_in), each loads one
*                         mux2 input
*   BOD RDY               the monitor's outputs (each loaded by one sc_hd buf_1 input, the
*                         synchroniser's real load)
*   T0..T4 PRESET         to khatrip's TRIM0..TRIM4 and PRESET, each from an sc_hd buf_2
*   DONE ERR              search status, each from an sc_hd buf_1 (load them in the bench)
*
* Levels: the co-simulator's outputs leave through a dac_bridge at a fixed 0 / 1.95 V (the top
* of the rail range; a dac_bridge level is a constant and cannot follow VCCD) into gate inputs
* of sc_hd cells powered from VCCD (mux2, and2, buf). For any rail of 1.5-1.95 V that input is
* at or above VPWR when high and at 0 when low, so the cell draws no static current and its
* output swings 0 / VCCD: the level seen by the analog blocks follows the rail.
* Inputs enter through adc_bridge thresholds 0.6 / 0.9 V (below VCCD/2 at 1.5 V, above 0.5 V
* of noise); between them the bridge reads unknown.
* Timing: dac_bridge edges 0.5 ns and d_cosim delay 1 ns (a flop's clock-to-Q at 1.5 V is
* ~0.5-1 ns); adc_bridge delays 0.5 ns. Real edges into the analog world are the sc_hd cells'.
* Vectors map MSB first onto the bridge lists (run: a search on the divider ended on the
* expected code 16 at typical).
* Search timing with the defaults PRESET_CYCLES = 8 and DECISION_CYCLES = 8 at 1 MHz: 19 us a
* trial, done ~140 us after
* START and RDY when the result needs both checks.

* trim_logic_io: the wrappers' analog side, shared by both co-simulators. Inputs: the
* monitor's BOD and RDY into sc_hd input buffers (bod_b, rdy_b go to the adc_bridge); outputs:
* the dac_bridge's q_* nets through the DR-6 operating-code mux and the DR-5 PRESET gate into
* sc_hd drivers on VCCD.
.subckt trim_logic_io VCCD VSS TRIM_EN C0 C1 C2 C3 C4 BOD RDY bod_b rdy_b
+ q_t0 q_t1 q_t2 q_t3 q_t4 q_preset q_done q_err T0 T1 T2 T3 T4 PRESET DONE ERR
* the monitor's asynchronous outputs into sc_hd input buffers (the synchronisers' D loads)
xibod BOD VSS VSS VCCD VCCD bod_b sky130_fd_sc_hd__buf_1
xirdy RDY VSS VSS VCCD VCCD rdy_b sky130_fd_sc_hd__buf_1
* DR-6 operating-code mux (S = TRIM_EN: 1 = search register, 0 = code_in), then buf_2 drivers
* for the divider switch gates (W = 60 um 5 V PMOS, ~0.1 pF each)
xmx0 C0 q_t0 TRIM_EN VSS VSS VCCD VCCD m_t0 sky130_fd_sc_hd__mux2_1
xmx1 C1 q_t1 TRIM_EN VSS VSS VCCD VCCD m_t1 sky130_fd_sc_hd__mux2_1
xmx2 C2 q_t2 TRIM_EN VSS VSS VCCD VCCD m_t2 sky130_fd_sc_hd__mux2_1
xmx3 C3 q_t3 TRIM_EN VSS VSS VCCD VCCD m_t3 sky130_fd_sc_hd__mux2_1
xmx4 C4 q_t4 TRIM_EN VSS VSS VCCD VCCD m_t4 sky130_fd_sc_hd__mux2_1
xot0 m_t0 VSS VSS VCCD VCCD T0 sky130_fd_sc_hd__buf_2
xot1 m_t1 VSS VSS VCCD VCCD T1 sky130_fd_sc_hd__buf_2
xot2 m_t2 VSS VSS VCCD VCCD T2 sky130_fd_sc_hd__buf_2
xot3 m_t3 VSS VSS VCCD VCCD T3 sky130_fd_sc_hd__buf_2
xot4 m_t4 VSS VSS VCCD VCCD T4 sky130_fd_sc_hd__buf_2
* DR-5: PRESET = TRIM_EN AND the preset flop, buf_2 into the comparator's PRESET gate
xapr TRIM_EN q_preset VSS VSS VCCD VCCD m_preset sky130_fd_sc_hd__and2_1
xopr m_preset VSS VSS VCCD VCCD PRESET sky130_fd_sc_hd__buf_2
* status
xodn q_done VSS VSS VCCD VCCD DONE sky130_fd_sc_hd__buf_1
xoer q_err  VSS VSS VCCD VCCD ERR  sky130_fd_sc_hd__buf_1
.ends trim_logic_io

.subckt trim_logic VCCD VSS CLK RST_N TRIM_EN START C0 C1 C2 C3 C4 BOD RDY
+ T0 T1 T2 T3 T4 PRESET DONE ERR
xio VCCD VSS TRIM_EN C0 C1 C2 C3 C4 BOD RDY bod_b rdy_b
+ q_t0 q_t1 q_t2 q_t3 q_t4 q_preset q_done q_err T0 T1 T2 T3 T4 PRESET DONE ERR trim_logic_io
ain [CLK RST_N TRIM_EN START C4 C3 C2 C1 C0 bod_b rdy_b]
+   [d_clk d_rst_n d_trim_en d_start d_c4 d_c3 d_c2 d_c1 d_c0 d_bod d_rdy] trim_logic_in
* trim_ctrl (Icarus): ports in declaration order, inputs then outputs, vectors MSB first
adut [d_clk d_rst_n d_trim_en d_start d_c4 d_c3 d_c2 d_c1 d_c0 d_bod d_rdy]
+    [d_t4 d_t3 d_t2 d_t1 d_t0 d_preset d_done d_err] trim_logic_rtl
aout [d_t4 d_t3 d_t2 d_t1 d_t0 d_preset d_done d_err]
+    [q_t4 q_t3 q_t2 q_t1 q_t0 q_preset q_done q_err] trim_logic_out
.model trim_logic_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/trim_ctrl.vvp"] delay=1e-9
.model trim_logic_in adc_bridge in_low=0.6 in_high=0.9 rise_delay=0.5e-9 fall_delay=0.5e-9
.model trim_logic_out dac_bridge out_low=0 out_high=1.95 out_undef=0.975
+ t_rise=0.5e-9 t_fall=0.5e-9
.ends trim_logic

.subckt trim_logic_vl VCCD VSS CLK RST_N TRIM_EN START C0 C1 C2 C3 C4 BOD RDY
+ T0 T1 T2 T3 T4 PRESET DONE ERR
xio VCCD VSS TRIM_EN C0 C1 C2 C3 C4 BOD RDY bod_b rdy_b
+ q_t0 q_t1 q_t2 q_t3 q_t4 q_preset q_done q_err T0 T1 T2 T3 T4 PRESET DONE ERR trim_logic_io
ain [CLK RST_N TRIM_EN START C4 C3 C2 C1 C0 bod_b rdy_b]
+   [d_clk d_rst_n d_trim_en d_start d_c4 d_c3 d_c2 d_c1 d_c0 d_bod d_rdy] trim_logic_vl_in
* trim_ctrl_vl (Verilator): din[10:0] and dout[7:0], MSB first (benches/lib/trim_ctrl_vl.v)
adut [d_clk d_rst_n d_trim_en d_start d_c4 d_c3 d_c2 d_c1 d_c0 d_bod d_rdy]
+    [d_t4 d_t3 d_t2 d_t1 d_t0 d_preset d_done d_err] trim_logic_vl_rtl
aout [d_t4 d_t3 d_t2 d_t1 d_t0 d_preset d_done d_err]
+    [q_t4 q_t3 q_t2 q_t1 q_t0 q_preset q_done q_err] trim_logic_vl_out
.model trim_logic_vl_rtl d_cosim simulation="$ROOT/build/cosim/trim_ctrl_vl.so"
+ delay=1e-9
.model trim_logic_vl_in adc_bridge in_low=0.6 in_high=0.9 rise_delay=0.5e-9 fall_delay=0.5e-9
.model trim_logic_vl_out dac_bridge out_low=0 out_high=1.95 out_undef=0.975
+ t_rise=0.5e-9 t_fall=0.5e-9
.ends trim_logic_vl
