# khatrip: design failures

Each failure met while designing, with its cause and the fix now in the circuit, logic or bench.
Runs are schematic simulations (ngspice on the kit's models); no layout exists yet. Scratch
decks ran under build/ and are not kept; a line that names a bench means that signoff bench.

## Bandgap (ptat_core, error_amp, startup, vref_string)
### 1. Core started only at the ramp's end (leaker into KICK alone)

- Seen: 10 us VDDA ramp to 3.3 V, tt 27 C, whole top from zero (`uic`): VBP stayed ~0.3-0.6 V
  below VDDA and the core conducted only at t ~11 us (VDDA ~3.0 V), with the leaker on and KICK
  at 1.85-1.93 V from VDDA 2.3 V onwards.
- Cause: during the ramp the VBP-to-VDDA MIM and the mirror gates (~5 pF) drag VBP up with VDDA
  (~1.6 uA at 0.33 V/us). The amplifier can pull VBP down only with its tail current, and the
  self-biased leg (PMOS diode + resistor + self-cascode NMOS diode, NB 1.25 V) gave the tail
  well under 1 uA below VDDA ~2.8 V. The leaker lifts KICK but the pair has nothing to steer.
- Fix: (a) the leg's self-cascode NMOS at W/L 1 (lower) / 10 (upper) instead of 0.2 / 2: NB
  falls to ~1.0 V, so the leg, the followers and the tail come alive ~0.25 V lower in VDDA;
  (b) start-up gained a weak VBP pull-down (NMOS W 1 L 40, gate SB = NOT S), on only while S is
  low; it lets go once the core's copy current lifts S. The leaker into KICK stays.

### 2. VREF overshoot to 2.1 V during the ramp (VBP pull-down too strong)

- Seen: first version of the pull-down (W 1 L 10, ~5-10 uA): the core started at VDDA ~1.8 V
  but VBP was pulled to 0.65 V and lagged VDDA for 3 us; VREF reached 2.1 V at t = 11 us.
- Cause: after the pull-down lets go the amplifier can raise VBP only at its tail current over
  VBP's ~5 pF, about the ramp's own slope, so a deep initial pull-down is never recovered
  before the ramp ends.
- Fix: pull-down W 1 L 40 (~2 uA). VREF still overshoots (1.7 V at tt); see the open item in
  the block notes (start-up settling margin against READY).

### 3. refdrift printed 0 ppm/C (temperature never changed)

- Seen: first refdrift deck, `option temp = X` then `reset` in a loop: every point at 27 C,
  figure 0 ppm/C (a wrong pass).
- Cause: `reset` re-reads the deck's `.temp` card written by the corner header, undoing the
  `option temp`; the spaces around `=` were also not accepted.
- Fix: `option temp=X` with no `reset`; the deck prints the temperature list and each VREF,
  and the run log shows "Doing analysis at TEMP = ..." per point.

### 4. READY rose before VREF was within 1 % at 125 C (DR-8)

- Seen: benches/startup.sp (startup.ready_margin_us = READY's rise minus VREF's 1 % settling):
  -0.50 us at tt 125 C, -1.83 us at ff_hot 125 C, +0.41 us at ss_cold 125 C.
- Cause: the delay's detector was an inverter with a weak PMOS, threshold ~Vth_n (falls with
  temperature), charged by a PTAT VBP copy (rises with temperature): the delay shrank ~2.2x
  from -40 to 125 C, shortest exactly where it had to be longest.
- Fix: balanced detector inverter (threshold ~VDDA/2, flat in temperature, highest at the 3.6 V
  fast corner). After: margin +1.7 us (ff_hot 125 C) to +11.0 us (ss_cold -40 C); READY at
  most 24.8 us after the ramp's start (ss_cold -40 C), 14.8 us after its end.

## Comparator, level_down and the delay bench

- **Hysteresis 39.5 mV instead of ~29 mV (tt, 27 C).** Both input PMOS shared one n-well at the
  tail node T. The hysteresis current I_H raises the VREF side's source-to-well voltage by
  I_H R_S, and the body effect added (n - 1) I_H R_S (~10 mV) on top of the resistor term, so the
  hysteresis depended on the slope factor, which moves with process and temperature. Fix: each
  input device in its own n-well at its own source; hysteresis 30.1 mV in the next run, a
  resistor ratio times VREF as DR-3 asks.
- **Trip delay 1.4-2.5 us in the comparator alone (limit 1 us at the rail, 0.6 us budget).**
  Stage 1's output O1 had to swing ~1.1 V on ~0.5 pF (a W/L 5.3/20 stage-2 gate and a W/L 4/20
  mirror chosen for offset) with ~0.3 uA of imbalance at 15 mV overdrive, and 20 kOhm source
  resistors halved the pair's gm. Fix: small mirror (2/8) and stage-2 gate (1/4), tail 4 uA,
  R_S 10 kOhm with I_H ~2 uA, stage 2 switching high on O1's swing; 0.25-0.50 us in the scratch
  deck, 0.31-0.46 us on the whole khatrip (signoff delay bench, tt/ss_cold/ff_hot at -40/27/125 C).
- **Input step kicked VREF by -11 mV (ss, -40 C).** With a W/L 80/4 pair the gate-to-well
  capacitance of the VREF device (well at its source, which follows T) coupled a 37 mV VTAP step
  into VREF through its 100 kOhm source, eating overdrive. Fix: W/L 40/4 (160 um2, input sigma
  1.8 mV measured over 30 seeds, drift within 0.35 mV at the rail), half the coupling.
- **GOOD_A could glitch high when PRESET fell with the rail below trip.** PRESET pulled O2 low
  to force the good state; on release O2 (2 uA pull-up) and the GOOD_A NOR's node Y (1 uA pull-up)
  raced. Fix: PRESET no longer touches O2; it forces only the hysteresis state (G = NAND(O2, NOT
  PRESET)), so O2 is settled when PRESET falls. The scratch functional run shows GOOD_A below
  3 uV after PRESET falls on a rail below trip at tt, ss -40 C, ss 125 C, ff -40 C and ff 125 C.
- **GOOD_A rose to 1.4-2.4 V during a 10 us VDDA ramp with READY held high.** Two causes met in
  turn: (1) a stage-2 current-source load lost the race to Y's VBP-copy pull-up at VDDA ~1.5 V;
  (2) with a CMOS stage 2, O1 was dragged up through the input devices' drain-to-well junctions
  (the wells at S1, S2 ramp with T) before the mirror's gates had charged, at VDDA 2.0-2.3 V.
  Fix: stage 2 is a weak CMOS inverter whose PMOS gate is O1 itself (VSG = VDDA at power-up,
  ahead of any VBP copy), and equal ~150 nA bleeds on O1 and D1 (their mirror cancels the pair
  at balance). GOOD_A now stays below 0.3 V through the ramp at every corner run (tt 27 C, ss
  -40/125 C, ff -40/125 C) even with READY forced high, and BOD stays high. A bleed on O1 alone
  would have cost ~1.2 mV of PTAT-like offset; the paired bleed does not.
- **Delay bench printed an empty figure.** Vectors made in one transient's plot are not seen
  after `reset` and a new `tran`, so the trip found in the first pass was lost and `meas`
  failed. Fix: values carried between passes are control variables (`set`), each pass sets its
  own sentinels and checks them, and the figure is printed as `trip_us = ...` only when every
  measure ran.

## Trim divider, trim logic and its co-simulation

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

## Whole monitor and its command benches

- **VREF 3% above the divider's plan (1.237 V against 1.20 V).** The bandgap's R2 was chosen for
  the least drift (box method, 42 units), which puts VREF at 1.232-1.238 V; with the divider
  sized for 1.20 V, code 16 tripped ~50 mV high and 1.62 V fell near code 12, spending a third
  of the trim's downward reach before mismatch. Fix: R_fixed of the divider 26 -> 21 units, so
  code 16 trips at 1.618 V with the real VREF (divider bench: trip16_v 1.6196-1.6197 V).
- **The monitor read no output at all.** `print v(DONE)[...]` answers with the vector's name in
  lower case, and the parser matched the name's case. Fix: names match case-blind; a test keeps
  it (tests/test_measure.py).
- **The ramp figures found no column.** wrdata writes the names as the deck spells them
  (`v(BOD_A)`). Fix: the reader lower-cases the header, as ngspice's node names are case-blind.
- **Temperature did not change inside one transient.** `option temp=T` between `stop` and
  `resume` leaves the devices at the old temperature (seen on a diode test: the same voltage to
  7 digits). Fix: the monitor's second phase is a new `tran` after `option temp`, with the trim
  logic's Verilator build, which restarts with each analysis.
- **sag ignored the corner's VDDA.** signoff reported that the deck never used {vdd}. Fix: the
  VDDA ramp goes to the corner's VDDA first, then to 3.3 V, where the reference is taken, then
  sags to 2.7 V.
- **The search trimmed 0.2 mV below 1.62 V at typical.** CI run on a clean clone: code 16,
  falling trip 1.6198 V at tt 27 C, outside the 1.620-1.632 V that a search ending above 1.62 V
  promises. Two causes. (1) PRESET was 2 us: PRESET switches the hysteresis current off, and
  stage 1 recovers slowly from the not-good state the previous trial left; a scratch deck of six
  copies of the top at rails 1.6190-1.6210 V with a 2 us PRESET pulse read BOD high after
  release at every level up to 1.6210 V (the falling trip is 1.6198 V), so the search took codes
  whose trip lies up to ~2 mV below the rail as "at or above". With an 8 us PRESET the decision
  flips between 1.6198 and 1.6202 V, on the falling trip. (2) code 16's trip sat on the decision
  boundary (1.6198 V in the divider bench). Fix: PRESET_CYCLES 8 at 1 MHz (rtl/trim_ctrl.sv), and
  the divider's fixed part 21.5 units so that code 16 trips mid-step (1.6251 V, divider bench).
  After: code 16 and falling trips 1.6252 / 1.6261 / 1.6249 V at tt / ss / ff, 27 C, 3.3 V
  (monitor).
