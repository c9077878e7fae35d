# Bandgap design failures (ptat_core, error_amp, startup, vref_string)

Each entry: what failed, in which run, its cause and the fix. Figures are from the schematic
(ngspice on the kit's models), no layout.

## 1. Core started only at the ramp's end (leaker into KICK alone)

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

## 2. VREF overshoot to 2.1 V during the ramp (VBP pull-down too strong)

- Seen: first version of the pull-down (W 1 L 10, ~5-10 uA): the core started at VDDA ~1.8 V
  but VBP was pulled to 0.65 V and lagged VDDA for 3 us; VREF reached 2.1 V at t = 11 us.
- Cause: after the pull-down lets go the amplifier can raise VBP only at its tail current over
  VBP's ~5 pF, about the ramp's own slope, so a deep initial pull-down is never recovered
  before the ramp ends.
- Fix: pull-down W 1 L 40 (~2 uA). VREF still overshoots (1.7 V at tt); see the open item in
  the block notes (start-up settling margin against READY).

## 3. refdrift printed 0 ppm/C (temperature never changed)

- Seen: first refdrift deck, `option temp = X` then `reset` in a loop: every point at 27 C,
  figure 0 ppm/C (a wrong pass).
- Cause: `reset` re-reads the deck's `.temp` card written by the corner header, undoing the
  `option temp`; the spaces around `=` were also not accepted.
- Fix: `option temp=X` with no `reset`; the deck prints the temperature list and each VREF,
  and the run log shows "Doing analysis at TEMP = ..." per point.

## 4. READY rose before VREF was within 1 % at 125 C (DR-8)

- Seen: benches/startup.sp (startup.ready_margin_us = READY's rise minus VREF's 1 % settling):
  -0.50 us at tt 125 C, -1.83 us at ff_hot 125 C, +0.41 us at ss_cold 125 C.
- Cause: the delay's detector was an inverter with a weak PMOS, threshold ~Vth_n (falls with
  temperature), charged by a PTAT VBP copy (rises with temperature): the delay shrank ~2.2x
  from -40 to 125 C, shortest exactly where it had to be longest.
- Fix: balanced detector inverter (threshold ~VDDA/2, flat in temperature, highest at the 3.6 V
  fast corner). After: margin +1.7 us (ff_hot 125 C) to +11.0 us (ss_cold -40 C); READY at
  most 24.8 us after the ramp's start (ss_cold -40 C), 14.8 us after its end.
