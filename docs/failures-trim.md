# Design failures: trim divider, trim logic and its co-simulation

- **Second analysis loses the Icarus logic.** A deck with the trim search in a first `tran` and
  more `tran` runs after `option temp` / `alter` in the same ngspice process printed "This VVP
  simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input
  counts: 11/0"; the d_cosim outputs then sat at 0 (TRIM lost code_in) and signoff voided the
  run. Cause: libvvp (d_cosim `simulation="ivlng"`) runs one simulation per process.
  `stop when time = T` / `resume` keeps it alive, but `option temp` between them does not change
  device temperature (the divider's current stayed equal to 5 digits). Fix: a Verilator build
  of the same RTL (`trim_logic_vl`, `make cosim`), which restarts with each analysis (three trans
  in one process: search at 27 C gave code 16, 125 C with code_in 19 gave 19, a new search gave
  16), and the DR-6 mux and DR-5 PRESET gate moved into transistor-level sc_hd cells in the
  wrapper, because Verilator's d_cosim does not re-send static inputs at a new analysis (code_in
  read 0 in the second tran when the mux was inside the co-simulator).
- **Figures printed with the bench prefix were not read.** `echo "current.vdda_ua = ..."` gave
  "no line 'vdda_ua = number' was printed". Cause: a deck prints the figure's name without the
  bench's name. Fix: `echo "vdda_ua = ..."`.
- **Test bench reset never asserted.** The first trim_ctrl_tb run reported unknown outputs in
  reset. Cause: rst_n was declared with its initial value 0, so no falling edge reached the
  asynchronous reset. Fix: rst_n starts unknown and falls at time 0. Icarus 13's `$isunknown`
  also misread a concatenation of nets inside a larger expression; the bench uses an XOR
  reduction instead.
