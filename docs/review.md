# khatrip: review table

The design review's findings (DR-1 to DR-12), each with the test or run that shows its fix and
its status, from the CI run of commit 49a9120 unless a line says otherwise. "Run" names a `signoff` bench of `signoff/khatrip.toml` on the schematic leaf blocks
(no drawn core yet), unless a line says otherwise. Figures are those of `signoff run
signoff/khatrip.toml` on the schematic, at the corners the row names (the README's table names
the run); "pending" rows are in `signoff/pending`.

| id | finding | fix in the circuit or logic | shown by | status |
|---|---|---|---|---|
| DR-1 | Trim polarity: the trip fell with the code while the search assumed it rises | `spice/trim_divider.sp`: bit k = 1 turns its PMOS switch off and puts 2^k units in series; 16-unit segment lowest | `divider` bench, project rows `trim_span` (trip(31) - trip(0)) and `trim_step_sign` (smallest step, negative on a wrong sign); monitor trip rows | met on the schematic: span 317.9-318.1 mV, smallest step 9.98 mV, largest 11.24 mV (divider bench, tt/ss_cold/ff_hot) |
| DR-2 | A search keeping a bit on BOD low ends below 1.62 V | `rtl/trim_ctrl.sv`: result = highest BOD-low code + 1, saturating at 31 | monitor at tt: trimmed falling trip at 27 C in 1.620-1.632 V; `tb/trim_ctrl_tb.sv` boundary cases (Icarus, not yet a signoff bench: `logic` pending) | met on the schematic at tt: code 16, falling trip 1.6252 V at 27 C (monitor); 20 mismatch samples at 27 C trimmed into 1.6203-1.6301 V (monitor, outside CI); logic bench pending |
| DR-3 | Hysteresis from a PTAT-biased cross-coupled load grows with temperature | `spice/comparator.sp`: hysteresis current VREF / R_H steered into one source resistor, a resistor ratio times VREF | `hysteresis` row at every corner and temperature (monitor bench) | met on the schematic: 28.9-30.0 mV over every corner, temperature and VDDA (monitor) |
| DR-4 | Three plain diodes starve at 2.7-3.0 V; two-diode pull-down keeps the leaker off | `spice/error_amp.sp` bias leg with series res_high_po; `spice/startup.sp` one long NMOS diode + res_high_po pull-down | `startup` and `ref_sag` rows at ss_cold and -40 C | met on the schematic: start-up 11.4-13.8 us, sag -0.20 to -0.23 % at every corner and temperature |
| DR-5 | PRESET alone forces rail-good onto BOD | `spice/comparator.sp`: GOOD_A = good AND READY AND NOT PRESET, weak PRESET pull-down; `rtl/trim_ctrl.sv`: preset = trim_en AND flop | `ramp` bench case c (PRESET high from power-up at a 1.5 V rail, counted in `ramp.false_releases`); logic bench (pending) | ramp case c met on the schematic (0 false releases at every corner and temperature); logic bench pending |
| DR-6 | The trimmed code in VCCD flops is lost at reset | `rtl/trim_ctrl.sv`: trim = trim_en ? search : code_in (no flop) | monitor phase 2 runs from code_in with trim_en low and checks TRIM equals code_in; logic reset test (pending) | met in every monitor run (TRIM equals code_in in phase 2); logic reset test pending |
| DR-7 | The search cannot tell "not ready" from "trip above 1.62 V" | RDY output; the search waits for it; err if RDY falls, the check fails or the result pins | monitor (start is high from power-up, the search waits for RDY); `tb/trim_ctrl_tb.sv` cases (logic bench pending) | monitor: the search waited for RDY in every run (err 0); Icarus cases of tb/trim_ctrl_tb.sv pass by hand; logic bench pending |
| DR-8 | READY could rise before VREF settles or the comparator has headroom | `spice/startup.sp`: READY = S AND headroom replica, then a MIM delay; falls at once | `ramp_hold` and `ramp_settle` at every corner and temperature | met on the schematic: 0 false releases, output correct 4.0-14.9 us after the ramp's end |
| DR-9 | Offset underestimated 2.3x | follower and load >= 300 um2, pair >= 200 um2, mirrors >= 300 um2 | `trip_mismatch` (20 samples); `trim_range` and `untrimmed_trip` wait for the model (pending) | trip_mismatch met on the schematic: 1.614-1.628 V over 20 samples at -40 and 125 C; trim_range and untrimmed_trip pending (model) |
| DR-10 | The planted R2 fault would not move trim_range | R1 as four equal units in `spice/ptat_core.sp` | the fault entry "R1 one unit short" (pending with the model) | R1 is four units; the planted fault is pending with the model |
| DR-11 | Amplifier tail headroom at 125 C | level shift and tail chosen for 0.2 V at both ends | `ref_sag`, `loop_pm` and `function` at ff_hot and 125 C | met on the schematic at ff_hot and 125 C: sag, loop_pm (74.5-79.7 deg over all points), function |
| DR-12 | A 1.2 MOhm divider draws over 2 uA at code 0 | divider >= 1.45 MOhm at code 16 | `divider_current` at every corner (current bench, code 0) | met on the schematic: divider current 1.03-1.58 uA at the corners' rails, code 0 (current bench); 1.73 uA at the crossing res low, -40 C, 1.95 V (divider bench at ff_hot, temp -40, outside CI) |
