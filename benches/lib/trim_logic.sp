* signoff netlists the sc_hd cells of a deck it runs, so a deck that also includes the sc_hd
* spice file gets "redefinition of .subckt" warnings.

* ANALOG SIDE OF BOTH WRAPPERS
* The operating-code mux and the PRESET gate are transistor-level cells here, so that with
* TRIM_EN low T0..T4 = C0..C4 and PRESET = 0 whatever the co-simulator does.
.subckt trim_logic_io VCCD VSS TRIM_EN C0 C1 C2 C3 C4 BOD RDY bod_b rdy_b
+ q_t0 q_t1 q_t2 q_t3 q_t4 q_preset q_done q_err T0 T1 T2 T3 T4 PRESET DONE ERR
* synchroniser loads
xibod BOD VSS VSS VCCD VCCD bod_b sky130_fd_sc_hd__buf_1
xirdy RDY VSS VSS VCCD VCCD rdy_b sky130_fd_sc_hd__buf_1

* OPERATING-CODE MUX
* TRIM_EN high selects the search register, low selects code_in
xmx0 C0 q_t0 TRIM_EN VSS VSS VCCD VCCD m_t0 sky130_fd_sc_hd__mux2_1
xmx1 C1 q_t1 TRIM_EN VSS VSS VCCD VCCD m_t1 sky130_fd_sc_hd__mux2_1
xmx2 C2 q_t2 TRIM_EN VSS VSS VCCD VCCD m_t2 sky130_fd_sc_hd__mux2_1
xmx3 C3 q_t3 TRIM_EN VSS VSS VCCD VCCD m_t3 sky130_fd_sc_hd__mux2_1
xmx4 C4 q_t4 TRIM_EN VSS VSS VCCD VCCD m_t4 sky130_fd_sc_hd__mux2_1
* drivers for the divider's switch gates, ~0.1 pF each
xot0 m_t0 VSS VSS VCCD VCCD T0 sky130_fd_sc_hd__buf_2
xot1 m_t1 VSS VSS VCCD VCCD T1 sky130_fd_sc_hd__buf_2
xot2 m_t2 VSS VSS VCCD VCCD T2 sky130_fd_sc_hd__buf_2
xot3 m_t3 VSS VSS VCCD VCCD T3 sky130_fd_sc_hd__buf_2
xot4 m_t4 VSS VSS VCCD VCCD T4 sky130_fd_sc_hd__buf_2

* PRESET = TRIM_EN AND THE PRESET FLOP
xapr TRIM_EN q_preset VSS VSS VCCD VCCD m_preset sky130_fd_sc_hd__and2_1
xopr m_preset VSS VSS VCCD VCCD PRESET sky130_fd_sc_hd__buf_2

* STATUS
xodn q_done VSS VSS VCCD VCCD DONE sky130_fd_sc_hd__buf_1
xoer q_err  VSS VSS VCCD VCCD ERR  sky130_fd_sc_hd__buf_1
.ends trim_logic_io

* ICARUS BUILD
* One analysis per ngspice process only. libvvp cannot be restarted, so a second tran leaves
* the digital outputs at 0.
.subckt trim_logic VCCD VSS CLK RST_N TRIM_EN START C0 C1 C2 C3 C4 BOD RDY
+ T0 T1 T2 T3 T4 PRESET DONE ERR
xio VCCD VSS TRIM_EN C0 C1 C2 C3 C4 BOD RDY bod_b rdy_b
+ q_t0 q_t1 q_t2 q_t3 q_t4 q_preset q_done q_err T0 T1 T2 T3 T4 PRESET DONE ERR trim_logic_io
ain [CLK RST_N TRIM_EN START C4 C3 C2 C1 C0 bod_b rdy_b]
+   [d_clk d_rst_n d_trim_en d_start d_c4 d_c3 d_c2 d_c1 d_c0 d_bod d_rdy] trim_logic_in
* ports in declaration order, inputs then outputs, vectors MSB first
adut [d_clk d_rst_n d_trim_en d_start d_c4 d_c3 d_c2 d_c1 d_c0 d_bod d_rdy]
+    [d_t4 d_t3 d_t2 d_t1 d_t0 d_preset d_done d_err] trim_logic_rtl
aout [d_t4 d_t3 d_t2 d_t1 d_t0 d_preset d_done d_err]
+    [q_t4 q_t3 q_t2 q_t1 q_t0 q_preset q_done q_err] trim_logic_out
.model trim_logic_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/trim_ctrl.vvp"] delay=1e-9
.model trim_logic_in adc_bridge in_low=0.6 in_high=0.9 rise_delay=0.5e-9 fall_delay=0.5e-9
* The dac_bridge level is a constant, so it sits at the top of the rail range. Every sc_hd input
* it drives is then at or above VPWR when high, and the cells' outputs follow VCCD.
.model trim_logic_out dac_bridge out_low=0 out_high=1.95 out_undef=0.975
+ t_rise=0.5e-9 t_fall=0.5e-9
.ends trim_logic

* VERILATOR BUILD
* The model restarts from reset at each analysis, and static inputs are not sent again. A later
* tran must therefore take code_in through the transistor-level mux, with TRIM_EN low.
.subckt trim_logic_vl VCCD VSS CLK RST_N TRIM_EN START C0 C1 C2 C3 C4 BOD RDY
+ T0 T1 T2 T3 T4 PRESET DONE ERR
xio VCCD VSS TRIM_EN C0 C1 C2 C3 C4 BOD RDY bod_b rdy_b
+ q_t0 q_t1 q_t2 q_t3 q_t4 q_preset q_done q_err T0 T1 T2 T3 T4 PRESET DONE ERR trim_logic_io
ain [CLK RST_N TRIM_EN START C4 C3 C2 C1 C0 bod_b rdy_b]
+   [d_clk d_rst_n d_trim_en d_start d_c4 d_c3 d_c2 d_c1 d_c0 d_bod d_rdy] trim_logic_vl_in
* din[10:0] and dout[7:0] of trim_ctrl_vl, MSB first
adut [d_clk d_rst_n d_trim_en d_start d_c4 d_c3 d_c2 d_c1 d_c0 d_bod d_rdy]
+    [d_t4 d_t3 d_t2 d_t1 d_t0 d_preset d_done d_err] trim_logic_vl_rtl
aout [d_t4 d_t3 d_t2 d_t1 d_t0 d_preset d_done d_err]
+    [q_t4 q_t3 q_t2 q_t1 q_t0 q_preset q_done q_err] trim_logic_vl_out
.model trim_logic_vl_rtl d_cosim simulation="$ROOT/build/cosim/trim_ctrl_vl.so"
+ delay=1e-9
.model trim_logic_vl_in adc_bridge in_low=0.6 in_high=0.9 rise_delay=0.5e-9 fall_delay=0.5e-9
* dac_bridge at the top of the rail range, as above
.model trim_logic_vl_out dac_bridge out_low=0 out_high=1.95 out_undef=0.975
+ t_rise=0.5e-9 t_fall=0.5e-9
.ends trim_logic_vl
