# Design failures: comparator, level_down, delay bench

Each entry: what failed, in which run, its cause and the fix now in the circuit. Runs are
scratch decks under build/work_comparator (comparator and level_down with res_high_po dividers
for VREF and VTAP through real impedances, VBP from a PMOS diode and a res_high_po) unless a
line names a signoff bench.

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
