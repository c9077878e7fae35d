Design failures
===============

Each failure met while designing, with its cause and the fix now in the circuit, logic, bench or
layout. A figure names the bench that made it. Runs before the core was drawn are schematic
runs. Later ones have the drawn core extracted, where the line says so. Scratch decks ran
outside the project and are not kept.

Supply transients and rejection
-------------------------------

False release on a fast VDDA step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: ``vdda_step`` bench (VDDA steps among 2.7 V, the corner's VDDA and 3.6 V, 100 ns and
  1 us edges, code 16), first cut, schematic. A 1.54 V rail read good (1 to 4 false releases a
  run) and a 1.72 V rail read brown-out (1 to 4 false assertions a run) at every corner and at
  -40, 27 and 125 C. VREF moved -120 to -135 mV and +102 to +132 mV.
- Cause, from the waveforms (tt and ff 125 C, 3.6 to 2.7 V in 100 ns): VBP followed the step by
  ~97 %, then kept rising for ~0.5 us while VDDA was flat, and the mirror VSG fell 60-70 mV. The
  amplifier's tail was biased from the self-biased leg, whose current is set by a resistor and
  follows VDDA. The tail fell by about half at once, but the load mirror's diode node (1200 um2
  of gate) lagged, so the mirror went on sourcing the old current into VBP. The load diode's VSG
  also moved 0.19 V between 3.6 and 2.7 V in steady state.
- Fix: the tail's gate comes from a copy of the core current (a VBP copy into a self-cascode
  NMOS diode equal to the tail), so the tail no longer follows VDDA. The leg biases only the
  follower current sources, whose change is common mode. The compensation MIM went to 8 pF with
  its top plate on VBP and the VREF hold MIM to 8 pF (see the rejection note below).
- After (``vdda_step``, drawn core extracted): no false release and no false assertion at any
  corner or temperature (VREF excursions in the CI run are in the README).

Second operating point from the core-current tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: review of the fix above (RV-1 in ``doc/design_review.rst``), schematic. With the tail a
  plain core-unit copy, a 1 ms VDDA ramp to 3.0 V latched the bandgap with VBP at 0.3-0.7 V and
  VREF at 2.4-2.7 V at ss and sf, -40 C, up to VDDA 2.70-3.03 V (one of 30 mismatch samples was
  still latched at 3.0 V). A plain ``.op`` at sf -40 C and 2.7 V landed in that state.
- Cause: tail current, load VSG and core VSG form a loop whose gain is ~1 by construction (the
  load is sized so that its VSG equals the core mirror's). At low VDDA the pair goes into triode,
  the main loop loses its gain, and the local loop holds any high current it reaches.
- Fix: the copy is four core units wide with a 45 kOhm res_high_po in its source, which cuts the
  local loop's gain to ~0.6 and leaves it one operating point. Scratch runs of the same cases:
  DC sweeps up and down now agree, VREF is back to 1.23 V from VDDA 2.45 V (sf) and 2.33 V (ss)
  at -40 C, and the worst of 30 mismatch samples settles within 1 % at VDDA 2.57 V on the 1 ms
  ramp. The ``.op`` at sf -40 C, 2.7 V lands on VREF 1.230 V. These runs used scratch decks
  with the present netlists and resistor stand-ins for the divider and level_down.

Supply rejection: four attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``psrr`` bench gives the rejection from VDDA to VREF and to the falling trip referred to the
rail (the comparator's second stage at its switching point, VDDA transfer over rail transfer),
1 kHz to 10 MHz. The rows ask 33 dB for VREF (the 1.31 divider then keeps the trip within 3 mV
for 100 mV) and 30 dB for the trip.

=================================================  ==============  ==============  ==============
circuit (run)                                      VREF worst, dB  trip worst, dB  trip 1 MHz, dB
=================================================  ==============  ==============  ==============
first cut (schematic, 3 corners x 3 temps)         14.9-16.6       11.0-12.6       13.8-18.5
1: core-current tail, 4 pF Cc, 3 pF hold (tt)      29.1            14.8            26.8
2: 8 pF Cc, 6 pF hold (drawn core, all points)     32.8-34.0       13.8-16.0       29.6-30.2
3: comparator tail gate filtered to VDDA (tt)      32.1            13.6            28.9
4: compensated divider, 8 pF hold (all points)     33.8-35.1       30.0-31.9       33.8-36.0
kept: 8 pF Cc, 8 pF hold (all points)              33.9-35.1       13.6-15.8       30.1-30.7
kept, trip path drawn (all points, CI of 01336c2)  33.2-34.4       9.4-18.2        29.7-30.3
=================================================  ==============  ==============  ==============

Each attempt is recorded in ``doc/attempts/psrr_trip_N.rst`` (the change, the run, the figures
and what they showed). These are the ``out_of_reach`` records of the row in
``signoff/khatrip.toml``.

- The kept circuit meets the VREF row (33.9 dB worst) and holds the trip's rejection at 30 dB or
  better from 1 kHz to 1 MHz (30.1 dB at 1 MHz, ff_hot 125 C). Above that it falls to 13.6-15.8 dB
  at 10 MHz, so ``psrr_trip`` stays in ``signoff/pending`` with these figures.
- With the trip path drawn and extracted, VREF's rejection is 33.2 dB at worst (after the fix in
  "VREF's supply rejection lost with the comparator drawn"), and the trip's is 29.7-30.3 dB at
  1 MHz and 9.4-18.2 dB at 10 MHz, worst at ss_cold, 125 C. 100 mV of ripple from 200 kHz to
  10 MHz moves the trips in transient by 2.6 mV at most (``make ripple``, datasheet).

Start-up slowed by the larger compensation MIM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: ``startup`` bench with the 8 pF compensation MIM (drawn core extracted): VREF within 1 %
  20.4 us after the ramp's start at ss_cold 125 C (limit 20 us). The core started only ~2 us after
  the ramp's end, with VBP riding ~0.7 V below VDDA through the ramp.
- Cause: the 8 pF MIM and the mirror gates drag VBP up with the 0.3 V/us ramp at ~3.6 uA, more than
  the start-up block's 2 uA VBP pull-down could sink.
- Fix: the pull-down is W 3 L 40 (~6 uA). After: 10.6-17.1 us over the corners and -40/27/125 C,
  with READY 3.2-6.6 us after VREF settles.

Bandgap (ptat_core, error_amp, startup, vref_string)
----------------------------------------------------

Core started only at the ramp's end (leaker into KICK alone)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~


- Seen: 10 us VDDA ramp to 3.3 V, tt 27 C, whole top from zero (``uic``): VBP stayed ~0.3-0.6 V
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

VREF overshoot to 2.1 V during the ramp (VBP pull-down too strong)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~


- Seen: first version of the pull-down (W 1 L 10, ~5-10 uA): the core started at VDDA ~1.8 V
  but VBP was pulled to 0.65 V and lagged VDDA for 3 us; VREF reached 2.1 V at t = 11 us.
- Cause: after the pull-down lets go the amplifier can raise VBP only at its tail current over
  VBP's ~5 pF, about the ramp's own slope, so a deep initial pull-down is never recovered
  before the ramp ends.
- Fix: pull-down W 1 L 40 (~2 uA). VREF still overshoots (1.7 V at tt); see the open item in
  the block notes (start-up settling margin against READY).

refdrift printed 0 ppm/C (temperature never changed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~


- Seen: first refdrift deck, ``option temp = X`` then ``reset`` in a loop: every point at 27 C,
  figure 0 ppm/C (a wrong pass).
- Cause: ``reset`` re-reads the deck's ``.temp`` card written by the corner header, undoing the
  ``option temp``; the spaces around ``=`` were also not accepted.
- Fix: ``option temp=X`` with no ``reset``; the deck prints the temperature list and each VREF,
  and the run log shows "Doing analysis at TEMP = ..." per point.

READY rose before VREF was within 1 % at 125 C (DR-8)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~


- Seen: benches/startup.sp (startup.ready_margin_us = READY's rise minus VREF's 1 % settling):
  -0.50 us at tt 125 C, -1.83 us at ff_hot 125 C, +0.41 us at ss_cold 125 C.
- Cause: the delay's detector was an inverter with a weak PMOS, threshold ~Vth_n (falls with
  temperature), charged by a PTAT VBP copy (rises with temperature): the delay shrank ~2.2x
  from -40 to 125 C, shortest exactly where it had to be longest.
- Fix: balanced detector inverter (threshold ~VDDA/2, flat in temperature, highest at the 3.6 V
  fast corner). After: margin +1.7 us (ff_hot 125 C) to +11.0 us (ss_cold -40 C); READY at
  most 24.8 us after the ramp's start (ss_cold -40 C), 14.8 us after its end.

Comparator, level_down and the delay bench
------------------------------------------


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
  after ``reset`` and a new ``tran``, so the trip found in the first pass was lost and ``meas``
  failed. Fix: values carried between passes are control variables (``set``), each pass sets its
  own sentinels and checks them, and the figure is printed as ``trip_us = ...`` only when every
  measure ran.

Trim divider, trim logic and its co-simulation
----------------------------------------------


- **Second analysis loses the Icarus logic.** A deck with the trim search in a first ``tran`` and
  more ``tran`` runs after ``option temp`` / ``alter`` in the same ngspice process printed "This VVP
  simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input
  counts: 11/0"; the d_cosim outputs then sat at 0 (TRIM lost code_in) and signoff voided the
  run. Cause: libvvp (d_cosim ``simulation="ivlng"``) runs one simulation per process.
  ``stop when time = T`` / ``resume`` keeps it alive, but ``option temp`` between them does not change
  device temperature (the divider's current stayed equal to 5 digits). Fix: a Verilator build
  of the same RTL (``trim_logic_vl``, ``make cosim``), which restarts with each analysis (three trans
  in one process: search at 27 C gave code 16, 125 C with code_in 19 gave 19, a new search gave
  16), and the DR-6 mux and DR-5 PRESET gate moved into transistor-level sc_hd cells in the
  wrapper, because Verilator's d_cosim does not re-send static inputs at a new analysis (code_in
  read 0 in the second tran when the mux was inside the co-simulator).
- **Figures printed with the bench prefix were not read.** ``echo "current.vdda_ua = ..."`` gave
  "no line 'vdda_ua = number' was printed". Cause: a deck prints the figure's name without the
  bench's name. Fix: ``echo "vdda_ua = ..."``.
- **Test bench reset never asserted.** The first trim_ctrl_tb run reported unknown outputs in
  reset. Cause: rst_n was declared with its initial value 0, so no falling edge reached the
  asynchronous reset. Fix: rst_n starts unknown and falls at time 0. Icarus 13's ``$isunknown``
  also misread a concatenation of nets inside a larger expression; the bench uses an XOR
  reduction instead.

Whole monitor and its command benches
-------------------------------------


- **VREF 3% above the divider's plan (1.237 V against 1.20 V).** The bandgap's R2 was chosen for
  the least drift (box method, 42 units), which puts VREF at 1.232-1.238 V; with the divider
  sized for 1.20 V, code 16 tripped ~50 mV high and 1.62 V fell near code 12, spending a third
  of the trim's downward reach before mismatch. Fix: R_fixed of the divider 26 -> 21 units, so
  code 16 trips at 1.618 V with the real VREF (divider bench: trip16_v 1.6196-1.6197 V).
- **The monitor read no output at all.** ``print v(DONE)[...]`` answers with the vector's name in
  lower case, and the parser matched the name's case. Fix: names match case-blind; a test keeps
  it (tests/test_measure.py).
- **The ramp figures found no column.** wrdata writes the names as the deck spells them
  (``v(BOD_A)``). Fix: the reader lower-cases the header, as ngspice's node names are case-blind.
- **Temperature did not change inside one transient.** ``option temp=T`` between ``stop`` and
  ``resume`` leaves the devices at the old temperature (seen on a diode test: the same voltage to
  7 digits). Fix: the monitor's second phase is a new ``tran`` after ``option temp``, with the trim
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


Monitor too slow for CI
-----------------------

The ``monitor`` command bench runs the whole khatrip with its trim logic in one ngspice process.
The first transient is the trim search at 27 C, VDDA 3.3 V and a 1.62 V rail. The second runs at
the run's temperature and VDDA with the code on ``code_in``, finds the falling trip and the
rising release by bisection of single rail decisions, and checks the outputs along a rail
profile. CI runs it 58 times (18 corner points and 40 mismatch samples).

Seen
~~~~

One run took 79-85 s of one core at tt, ff_hot and ss_cold on the schematic (table below), far
too much for 58 runs beside the other benches in 20 minutes on 8 cores. A profiling run of the
same bench at tt, with ``rusage`` added at the end of the session, took 51 700 timepoints, 5 500
of them rejected, for 160 us of search and 388 us of use phase.

Cause
~~~~~

- ``tran 20n 2m`` capped the step at 20 ns in both transients, so every quiet microsecond cost
  at least 50 timepoints.
- The 1 MHz PULSE clock kept running through the use phase, where ``trim_en`` is low and the
  logic needs no clock. Its four breakpoints a period cost about 25 timepoints a microsecond
  whatever the step cap.
- The falling bisection spanned the rail's whole 1.45-1.95 V reach and the rising one 150 mV.
  Every decision that trips the comparator costs about 290 timepoints for each BOD edge, because
  the comparator, level_down and the logic's input buffer switch in well under a nanosecond.
- The script looked for ``done`` every 20 us, so the search transient ran on for up to 20 us
  after the search had ended.

Fix
~~~

- ``tran 20n 2m 0 100n`` caps the step at one rail edge (10 Ohm into 10 nF, 0.1 us). Every rail
  step is made at a ``stop``, which is a breakpoint, so the step is cut there as well. Caps of
  250 ns and 1 us gave the same trips with 7-9 % fewer timepoints, and we keep the edge's own
  time constant.
- The clock is held low in the use phase, with its first edge moved past the run's end. There
  TRIM comes from ``code_in`` through the wrapper's transistor-level mux and PRESET is held low
  by its AND gate with TRIM_EN, so no figure or check depends on the clock.
- The trip is bracketed by 1.575-1.70 V and the release by the trip plus 0-75 mV, around the
  trip row's 1.59-1.65 V and the hysteresis row's 20-40 mV. Both brackets are binary
  subdivisions of the old spans, so every level tried lies on the old grid and the result is
  exactly the old one whenever the decisions agree. The searches take 11 and 10 decisions
  instead of 13 and 11. A trip or release outside its bracket still fails the run as not
  measured.
- ``done`` is looked for every 5 us, at most 80 times.
- Each run's ngspice log ends with its timepoint and iteration counts.

We kept the decision times. Near the trip the comparator decides slowly: at tt a level within
0.25 mV below the trip raised BOD 6.6 us after the rail step, and one within 0.3 mV above the
release dropped it after 5.5 us, so a settle window shorter than 8 us would move both figures.
With the step cap at 0.1 us a quiet microsecond costs about 10 timepoints, and the 4 us resets
and the 40 us start-up together are about 5 % of a run.

After the fix a run at tt takes 26 000 timepoints, 5 300 of them rejected. In the profiling run
the 150 us search held about 8 800 accepted timepoints, 40 % of them for the running clock, and
the use phase about 11 900, mostly around the BOD edges and in the 10 us VDDA start-up ramp.

Before and after
~~~~~~~~~~~~~~~~

Before is commit 0514a8a, after is commit 400dc02, with the same ``spice/``. Seconds are the
wall time of ``signoff sim``, with tt and ff_hot run side by side and ss_cold alone, on a machine
shared with other jobs. Runs of the same bench varied by up to 20 % (ss_cold after: 43 s and
51 s).

=============================  ====  ===  =========  =========  ==========  =======
run                            code  err  falling    rising     hysteresis  seconds
=============================  ====  ===  =========  =========  ==========  =======
tt, 27 C, 3.3 V, before        16    0    1.62517 V  1.65461 V  29.44 mV    79
tt, 27 C, 3.3 V, after         16    0    1.62517 V  1.65461 V  29.44 mV    44
ff_hot, 125 C, 3.6 V, before   16    0    1.62322 V  1.65266 V  29.44 mV    85
ff_hot, 125 C, 3.6 V, after    16    0    1.62322 V  1.65266 V  29.44 mV    50
ss_cold, -40 C, 3.0 V, before  16    0    1.61882 V  1.64797 V  29.15 mV    81
ss_cold, -40 C, 3.0 V, after   16    0    1.61882 V  1.64797 V  29.15 mV    51
=============================  ====  ===  =========  =========  ==========  =======

The commands, from the project's root::

    signoff sim signoff/khatrip.toml monitor --corner tt --samples 0 --at temp=27 --at vdd=3.3 -j 1 --out build/sim/after_tt
    signoff sim signoff/khatrip.toml monitor --corner ff_hot --samples 0 --at temp=125 --at vdd=3.6 -j 1 --out build/sim/after_ff_hot
    signoff sim signoff/khatrip.toml monitor --corner ss_cold --samples 0 --at temp=-40 --at vdd=3.0 -j 1 --out build/sim/after_ss_cold

The before runs used the same commands with ``before_`` in place of ``after_``.

CI over 20 minutes on slower cores
----------------------------------

- Seen: ``.ci/run`` on a clean clone of commit 7b0fe0b took 1939 s on 8 cores, 1692 s of it in
  ``signoff run`` of ``signoff/khatrip.toml``, against about 11.5 minutes for the whole of
  ``.ci/run`` at commit 4a72e59 on an earlier machine. The monitor's 59 runs took 9631 of the run's ~13 500 core
  seconds. One tt monitor run alone took 106 s for 26 060 timepoints and 76 866 iterations, the
  same counts that took 44 s before, and under the full 8-way load each iteration cost 2.2 ms
  against 1.3 ms alone.
- Cause: the cores were slower, and the monitor bench ran with ngspice's reduced trtol of 1.
  ngspice lowers trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is present,
  and the trim logic's bridges are XSPICE devices, so every analog node of the monitor ran under
  a truncation-error control seven times tighter than in every other bench.
- Fix: ``set xtrtol=7`` in the monitor bench (``benches/monitor.py``). On the whole monitor bench
  (``signoff sim signoff/khatrip.toml monitor -j 8``, all 59 runs) every one of the 175 figures
  equals the CI run's to the last printed digit, with 54 800 iterations a run on average against
  74 800. The wall time fell less than the iterations, from 161 s to 146 s of transient a run,
  since each iteration cost more under the full load of that run. Bisection brackets on their
  own grid would save about a fifth of the decisions, but would move the trips off the grid
  that every earlier run used, so we kept the grid. The next CI run, at commit df2b867, took
  1840 s (1609 s in ``signoff run`` of ``signoff/khatrip.toml``), with every figure as before.
  CI stays over 20 minutes on these cores.

Layout of the PTAT core
-----------------------

Each failure below was met while drawing ``layout/ptat_core.py`` and was seen in ``signoff run
signoff/ptat_core.toml --only drc,lvs``.

**1. mcon spacing (ct.2), 1328 errors on the pnp dummies.**

- Cause: the script filled every contact array at the licon pitch (0.17 um space), but mcon
  needs 0.19 um between cuts.
- Fix: licon and mcon have their own size and space constants (0.17/0.17 and 0.17/0.19 um).

**2. Wide metal 1 spacing (m1.3ab, met1.3b) between the pnp dummies and the guard ring.**

- Cause: each dummy's metal 1 plate, which ties its emitter to VSS, came within 0.17 um of the
  guard ring's metal 1 along the bottom row. Both shapes are wider than 3 um, so the spacing
  must be 0.28 um.
- Fix: the plates are drawn 0.45 um inside the unit (``DUMMY_PLATE``), which leaves 0.32 um.

**3. mcon without metal 1 (m1.4, met1.4) on the mirror's dummy gates.**

- Cause: the dummy gates are tied to VDDA in li only, yet their contact heads were given the
  same mcon row as the active gates, with no metal 1 over it.
- Fix: mcons are drawn only on the heads of active gates, which the VBP plate covers.

**4. LVS: five PMOS in the layout against three, two gate nets unmatched.**

- Cause: the VBP plate that joins the gate heads ended at the left edge of the last active
  finger of each row instead of its right edge, so that finger's gate (M3 in the upper row, M1
  in the lower one) floated.
- Fix: the plate runs to the end of the sixth gate (``last_gate`` includes the gate length).
  Netgen then matched 24 devices and 7 ports.


Layout of the trip path
-----------------------

Each failure below was met while drawing the comparator, the trim divider and the down-shifters,
and was seen in ``signoff run signoff/BLOCK.toml --only drc,lvs``, except the fifth. The
down-shifters were clean in those checks at the first run.

**1. Comparator: overlapping mcons on the upper NMOS tap (ct.1_b, ct.2, mcon.2, 12 each).**

- Cause: a metal 1 plate that ties the upper NMOS tap to the guard ring got its own mcon array,
  on top of the mcons that each VSS strap had already put on the same tap, and the cuts merged.
- Fix: the plate has no array of its own, since the straps' mcons already join it to the tap.

**2. Comparator: merged via1 where two straps of one net met a track (via.1a_b, 2).**

- Cause: a BB gate strap from the middle row and the BB strap of XMNB1 from the upper row reached
  the same track at overlapping x, and their via arrays merged into one cut too long.
- Fix: a channel draws a via only where no strap of the same net has landed on the track yet.

**3. Comparator: VSS and BB straps crossing in the second channel.**

- Cause: with the bleeds on either side of the mirror, a middle-row VSS strap ran under an
  upper-row BB strap, and no track order cleared it. The script's own clash check stopped the
  drawing before DRC.
- Fix: the upper NMOS reach VSS through their tap and a metal 1 plate up to the guard ring, so
  they put no straps in the channel.

**4. Trim divider: via1 arrays of one net overlapping (via.1a_b, 12; via.2, 6).**

- Cause: the metal 1 pin of m4's source and the lower head of stripe 68, both on s4, dropped via1
  arrays onto the same track, and the arrays merged into long cuts. LVS passed, since both are
  s4.
- Fix: m4 moved 1.5 um to the right, so each array keeps its own cuts.

**5. Down-shifters: thick-oxide marker flush with the guard ring (hvdifftap.22, 4).**

- Seen: the kit's full KLayout deck, ``sky130A.lydrc`` with its FEOL rules on, run by hand on
  the block. Sign-off's two decks (``sky130A_mr.drc``, Magic ``drc(full)``) pass the same layout.
- Cause: the marker was drawn on the guard ring's outline, so it enclosed the ring's tap by 0 um
  on all four sides, where the rule asks for 0.18 um.
- Fix: the marker reaches 0.18 um past the ring (``HVI_ENCLOSURE`` in ``layout/kit.py``).
  The block grows to 22.06 x 9.46 um; Magic's extracted netlist is unchanged, line for line.

Rows moved by the drawn trip path
---------------------------------

- Seen: the tt monitor run (``signoff sim signoff/khatrip.toml monitor --corner tt --samples 0
  --at temp=27 --at vdd=3.3``) gives a falling trip of 1.6249 V and a hysteresis of 28.86 mV with
  the four drawn blocks extracted, against 1.6249 V and 29.44 mV with the PTAT core alone drawn
  (same command, before the three layouts were added to ``signoff/khatrip.toml``). The trip delay
  at tt rises from 0.27 to 0.39-0.40 us with the comparator drawn (``delay`` bench).
- Cause of the hysteresis step: each R_H is one device in the schematic and 27 stripes in the
  layout, and the kit's res_high_po model adds a head resistance and 0.247 um of length to every
  device. The extracted R_H is therefore about 7.6 % above the schematic's and R_S about 3.8 %,
  so the ratio R_S / R_H, which sets the hysteresis, falls by about 3.5 % (29.7 to 28.7 mV
  estimated, 0.58 mV measured). The drawn ratio equals the ratio of the drawn lengths within
  0.05 %.
- Cause of the slower trip: O1 and D1 carry 27 and 28 fF of extracted wiring (channel tracks of
  60 and 90 um from the pair to the mirror and its bleeds) against the 5 fF wire-load MIMs that
  the schematic once carried.
- Fix: none needed. Both figures stay inside their rows (hysteresis 20-40 mV, trip delay 1 us),
  and the schematic keeps its device values.

Slow decisions near the threshold with the comparator drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: in the CI run of commit 01336c2 the model bench's comparator run at ss_cold reads an
  offset of -1.687 mV at the tap, against -0.32 mV with every block a schematic (``signoff sim
  signoff/khatrip.toml model --corner ss_cold --schematic``), while the monitor's transistor trip
  at code 16 moved only from 1.6185 to 1.6182 V. ``model_agreement`` at ss_cold went from
  -0.19 to -1.75 mV (limit ±5 mV).
- Cause: both benches take each decision 8 us after the step. A tap 0.3 mV past the threshold
  gives stage 1 an imbalance of about 10 nA at ss, -40 C, and O1 now carries 27 fF of extracted
  wiring against the 5 fF the schematic estimated, so such a decision needs about 8 us and the
  bisection reads it as not yet tripped. The bias is larger on the model's tap step than on the
  monitor's rail step, so the two no longer cancel.
- Shown by: a scratch copy with a 24 us decision window (``DECISION_SETTLE_S`` in
  ``benches/model.py``) gives +0.09 mV of offset at ss_cold and a model trip 0.1 mV from the
  transistors' (1.6188 against 1.6187 V).
- Fix: none. The row holds with 3.2 mV to spare, and a longer window would lengthen every
  monitor run, whose decisions are most of its simulated time. The trim logic's 8 us decision window has the same bias, up to
  about 2 mV of rail at ss, -40 C and well under 1 mV at the 27 C of a trim, inside the trip's
  quantisation term.

VREF's supply rejection lost with the comparator drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: ``.ci/run`` on a clean clone of commit a1b7e5d, with the four blocks extracted:
  ``psrr_ref`` 32.39-33.63 dB over the corners and -40/27/125 C, under its 33 dB at four points
  (worst ff_hot, 125 C), against 33.86-35.10 dB with the PTAT core alone drawn (the CI run of
  commit bc30543 on the same machine).
- Cause: the extracted comparator put 23.2 fF from VBP to VSS, most of it the poly heads of the
  five L 15 um gates on VBP (XMPT, XMPPR, XMPY, XMPB), which stood outside their n-wells over the
  substrate. Above the loop's crossover VBP follows VDDA through the 8 pF compensation MIM against
  its ground-referred load, so each femtofarad to VSS costs VREF's rejection (about 0.5 dB for
  10 fF here).
- Fix: the VDDA wells run on under the gate heads, and XMPT's well through the channel up to the
  upper VDDA well, under VBP's track and straps (``layout/comparator.py``). VBP to VSS fell to
  5.8 fF and VBP to VDDA rose from 16.1 to 33.5 fF (``signoff extract signoff/comparator.toml``).
  After: ``psrr_ref`` 33.19-34.45 dB (``signoff sim signoff/khatrip.toml psrr --corner
  ff_hot,tt,ss_cold --at temp=-40,27,125``), worst again at ff_hot, 125 C.

Trim logic through the stock OpenROAD flow
------------------------------------------

- **Detailed routing took 524 s of a 559 s flow.** The stock flow on ``flow/config.mk``, first cut
  with the default 1 um core margin (die 84.1 um square). From its fourth pass on, the router kept
  four met3 spacing violations between VDD and the pins trim[4] and trim[2] and retried them to its
  last iteration, where they cleared. Cause: the grid's met4 strap landed on the core's right edge
  (x = 82.8 um), and its met3 via pads came within spacing of the met3 pins at the die's edge. Fix:
  ``CORE_MARGIN = 5`` in ``flow/config.mk``. After: the router reached 0 violations in its fourth
  pass, and the whole flow took 100 s on 2 cores.

The model bench
---------------

- **The planted R1 fault gave no figure.** The model bench at tt on a copy with R1 one unit
  short stopped with "trip 1.9560 V lies outside the ratio curve (1.400-1.950 V)", so
  ``trim_range`` read as not measured rather than as missed. Cause: the divider's rail sweep and
  the monitor's bisection covered only the rail's own 1.40-1.95 V. Fix: both span 1.30-2.30 V
  (``benches/model.py``), and the same run then printed an untrimmed error of +264.6 mV, a miss
  of ``trim_range``.
- **The mismatch bench stopped at its first sample** with "Error: indexing a scalar (temps)":
  with one temperature the bandgap deck's vector of temperatures had one element, which ngspice
  keeps as a scalar. Fix: the vector has one spare element (``benches/model_bandgap.sp``).
- **The planted R1 fault errored at ff_hot.** With R1 one unit short, VREF sits near 1.50 V at
  125 C, and the comparator's good reset, fixed at a 1.95 V rail through the nominal divider
  (1.484 V at the tap), lay below VREF; the falling search then read "threshold below the range",
  so ``trim_range`` errored at that corner instead of failing. Cause: the resets were fixed tap
  levels, not levels about the reference. Fix: the resets are VREF + 0.25 V and VREF - 0.13 V,
  from the VREF read after start-up (``benches/model.py``); at tt they are the same 1.484 and
  1.104 V as before.

The I/O-rail threshold
----------------------

A bottom trim could not follow the core's linear trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the first I/O divider trimmed at the bottom, each 5 V NMOS switch shorting 2^k units
  next to VSS with its gate on TRIM[k] at VCCD level, about 88 units below the tap and 111 above
  it at code 16. In a scratch copy of the ``tracking`` bench at tt (-40, 27 and 125 C) the I/O
  trip's error with the core's code applied spread over 13.6-13.9 mV across codes 8-24 (at 27 C,
  -9.3 mV at code 16, +3.7 and +4.5 mV at codes 8 and 24), ±6.8-7.0 mV at best centring, against the
  ``io_tracking`` row's ±6 mV. VCCD 1.5 against 1.95 V moved it by up to 0.53 mV.
- Cause: a bottom trim follows a 1/B law while the core's top trim is linear in the code, so the
  ratio of the two trips bends with the code. With equal steps at code 16 the bend is fixed by
  the step itself (curvature 2 / B times the relative step). Worked by hand over codes 8-24, the
  best tilt of the code-16 placement gives ±6.43 mV, and segments of non-binary size ±5.65 mV
  before any switch resistance, each 0.1 unit of which adds about 2 mV.
- Fix: the I/O divider is trimmed at the top like the core's, by 5 V PMOS switches whose gates
  come from VCCD-to-VDDIO up-shifters, and its top and bottom together sit within a third of a
  unit of the core's 141.5 units. The two trips then scale with the code by one ratio. After:
  ``io_tracking`` -0.3 to -1.0 mV over the three corners at -40 and 125 C (``signoff sim
  signoff/khatrip.toml tracking``, divider schematics), with no change between VCCD 1.5 and
  1.95 V.

VREF's rejection lost to VBP's run to the second comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: with the second comparator in the top and VBP's extra 180 um estimated as 9 fF to VSS,
  ``psrr_ref`` at ff_hot, 125 C read 32.78 dB against 33 (``signoff sim signoff/khatrip.toml
  psrr --corner ff_hot --at temp=125``, four blocks drawn), down from 33.19 dB.
- Cause: the second comparator's own load on VBP cost 0.05 dB, and the 9 fF wire load to VSS
  0.36 dB. Above the loop's crossover VBP follows VDDA through the 8 pF compensation MIM against
  its ground-referred load.
- Fix: VBP's run on to the I/O comparator lies over a VDDA strip, as the floorplan routes VBP, so
  its wire load is to VDDA (``xcw_vbpio`` in ``spice/khatrip.sp``). After: 33.14 dB at the same
  point.

VREF's rejection at ss_cold lost to the I/O comparator's good state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: with VBP's run over VDDA, ``psrr_ref`` still missed at ss_cold: 32.92-33.20 dB at -40, 27
  and 125 C against 33.98-34.45 dB without the I/O channel (``.ci/run`` on a copy of the working
  tree, and ``signoff sim signoff/khatrip.toml psrr --corner ss_cold --at temp=-40,27,125`` on
  commit 2fe8040). At ff_hot the loss was 0.05 dB.
- Cause: VDDIO at 3.3 V holds the I/O comparator in its good state, where its VREF-side input
  carries the whole tail current and couples the tail node's VDDA ripple into VREF. The worst
  point sits near VREF's own corner (R2's 115 kOhm against the 8 pF hold, about 150 kHz), and the
  low VDDA of ss_cold leaves the tail least headroom. With VDDIO at 2.5 V (the I/O comparator not
  good) the same point reads 33.63 dB.
- Fix: the VREF hold is 9 pF instead of 8. More capacitance on VREF wins the rejection back and
  slows VREF's start-up, the row with the thinnest margin, so the hold is the smallest that leaves
  both rows a margin (the table in ``doc/design.rst``, I/O-rail threshold): 33.43 dB and 18.49 us
  at ss_cold, 125 C, against 33 dB and 20 us.
- First fix, withdrawn: the I/O comparator took VREF through a filter in the I/O divider, 15 units
  and a 2 pF MIM, then 1 pF (drawn, and through ``.ci/run`` on copies of the working tree). At
  150 kHz its 205 kOhm is too small against the MIM to keep the coupling off VREF, so it won the
  rejection back only by adding its capacitance to the hold (2 pF: 34.03 dB, but 19.73-19.84 us of
  the start-up row's 20 us). In the monitor the I/O comparator's kickback on the small MIM also
  biased its threshold: the I/O trip sat 1.54 mV (1 pF) and 1.93 mV (2 pF) below 2.80 / 1.625 of
  the core's at tt, 27 C, against 0.40 mV without the filter.

The model's comparator offset read against a kicked VREF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: with the second comparator added to the model's comparator deck, the tap offset at tt
  moved from -0.062 to -0.852 mV, more than the second comparator's loading explains.
- Cause: the offset was the falling threshold minus the mean of two VREF reads, one taken just
  after the last decision. Each comparator flip kicks VREF by up to 1.5 mV for about 12 us, so
  the late read was high. On the unchanged deck the old method gave -0.062 mV and a settled VREF
  -0.539 mV, so ``model_agreement`` at tt carried +0.53 mV of this error.
- Fix: the second VREF read waits 24 us with both taps at their good reset
  (``VREF_QUIET_S`` in ``benches/model.py``). After: offset -0.852 mV and ``model_agreement``
  -0.014 mV at tt; the second comparator's own share is about -0.31 mV.

Layout of the I/O divider
~~~~~~~~~~~~~~~~~~~~~~~~~

- **Shifter straps not connected.** Metal 1 on the up-shifters' source and drain straps ran only
  from the diffusion's edge to the tracks, so the contacts over the diffusion had no metal 1
  (m1.4 in both DRC decks), and LVS found 41 nets against 31, with ten NMOS sources and drains
  off VSS. Fix: metal 1 covers every strap across its diffusion.
- **Merged via cuts.** The riser of stripe s5 and m4's drain pin met on one track, and their two
  via arrays overlapped into oversized cuts (via.1a_b, via.2). Fix: the track router places the
  cuts once where risers of one net overlap.
- **Centroid pulled off by the parallel groups.** With the half unit's two stripes at the row's
  far end, the bottom string's centroid sat about 1.9 pitch off, and no run lengths could null
  it, because a stripe that is one of n in parallel weighs 1/n^2 in a gradient. Fix: the thirds
  end the right inner top run and the half ends the left bottom run, which puts both centroids
  within 0.03 pitch at every code.

BOD released after RDY at power-up (io_tied)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the first ``io_tied`` deck counted a wrong state at every corner, because BOD fell 52-79
  ns after RDY rose at power-up, and its first RDY check, taken at RDY's own crossing, read a
  false dip that voided the run at ss_cold, -40 C.
- Cause: READY reaches BOD through the comparator's output gates and three more stages, and RDY
  through two. BOD is high (brown-out) meanwhile, the safe state.
- Fix: the deck judges RDY and BOD from 1 us after RDY rises, the trip delay's own limit. No
  change to the circuit; the datasheet states the skew.

CI over 30 minutes with the I/O channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: ``.ci/run`` on a copy of the working tree with the I/O channel wired in took 2467 s
  (41 min) on this machine, the whole monitor's 59 runs 9 600 CPU-seconds of it. One monitor run
  at tt on an idle machine took 31.0 s at commit 2fe8040 and 107 s with both channels.
- Cause: the second comparator (about 620 extracted elements, most of them R_H's 108 stripes), the
  I/O divider (about 920) and the second down-shifter double the netlist of every bench that
  simulates the top, so each iteration costs about twice as much. Bisecting both rails in the
  same decisions adds 21 % more iterations to the monitor, because both comparators flip.
- Fix, each step checked where the line says:
  - KLU in every transient deck and in psrr (not in the noise deck): 25-30 % off the monitor and
    the ramp with the same trips and settling times at tt (the other decks were compared only
    through the CI runs);
  - psrr's switching point found in three sweeps (2 mV, 50 uV, 5 uV) instead of 700 points: the
    same switching rail to 0.1 mV at ss_cold, 125 C, in a quarter of the time;
  - step caps of 100 ns in the ramp deck, 200 ns in the delay decks' step pass and in vdda_step,
    the fast edges setting their own steps: the settling times within 4 ns, the delays within
    3 ns, the same counts and VREF excursions within 0.03 mV (scratch copies, all nine points);
  - the monitor's bisections without their four end decisions, a bracket that never leaves an
    end being the error instead (17 decisions instead of 21; with every decision starting from a
    reset, the other decisions are the same, as ``tests/test_measure.py`` shows on a stand-in);
  - the model's noise balance found in two sweeps (the model at ss_cold gave the same figures,
    scratch copy), and its divider grids at 10 and 25 mV (a grid twice as coarse moves the core
    ratios by at most 4e-6, and a 30 mV grid the I/O ratios by 2.4e-6, from the ratio points of
    a CI run).
- Not taken: ``reltol`` 1e-3 in the monitor took 31 % off, but moved rising trips by up to
  1.17 mV over the 59 runs.
- After: 64.9 s for one tt monitor run on an idle machine; CI 1561 s on a clean clone of commit
  79c44ae with an empty HOME (1607 and 1753 s in two runs of working copies just before it), so
  47-239 s are left under the 30 minutes.

The reference drawn
-------------------

Latch-up taps in the error amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: Magic's DRC flagged 33 diffusion regions of the W 15-25 um devices under LU.2 and LU.3
  (``signoff run signoff/error_amp.toml --only drc,lvs``), since each had a tap on one side only.
- Cause: a diffusion between two L 15 gates lies more than 15 um from a tap strip at one end.
- Fix: tap columns at both ends of each piece and between pieces; the tail in two pieces, the
  current sources in three and XMTC in four single-finger pieces (73.3 um of row instead of
  64.5 um). The start-up's XMRI needed an n-tap on each side for the same rule.

VBP's capacitance to VSS in the drawn amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the first routed error amplifier had 15.7 fF from VBP to VSS; a variant at 7.7 fF gave
  ``psrr_ref`` 32.92 dB against 33 dB at ss_cold, 125 C (``signoff sim signoff/khatrip.toml
  psrr``, scratch copy with the amplifier extracted and the start-up and string as schematics).
- Cause: XMTC's gate heads sat over substrate between its well at NS and the VDDA well, and
  Magic counts fringe up to 8 um out; a metal 4 via column over the MIM added 2.7 fF more.
- Fix: XMTC's NS well runs on over channel 1 and under VBP's landing, and the top plate's lead is
  short: 2.3 fF and 33.67 dB in the same scratch run. NS then has 361 fF to VSS, which costs the
  out-of-reach trip rejection 0.2-0.3 dB.

Metal 4 over the hold MIM counted as wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: with the kit's full metal 4 sheet and via 3 field over the 9 pF capm, the extraction gave
  393 fF from VR to VSS beyond the MIM, and ``startup`` at ss_cold, 125 C rose from 18.90 to
  19.14 us of 20 (scratch copy with the string extracted).
- Cause: Magic counts metal 4 over the metal 3 bottom plate as wiring, although the kit's MIM
  model already holds that capacitance.
- Fix: metal 4 meets the top plate only as a 2 um bar along one edge, over its via 3 field; the
  capm carries the current across the square, and a few ohms do not matter behind R2's
  115 kOhm. C(VR, VSS) beyond the MIM is 22.3 fF.

VBP's load and the S-Y coupling in the drawn start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the first drawn start-up gave VBP 3.4 fF to VSS and 3.2 fF to S, and S and Y, on
  neighbouring tracks about 100 um long, had 8.6 fF between them (``signoff extract
  signoff/startup.toml startup``).
- Cause: the VBP gate heads faced the channel under a metal 2 bar that every bias drain crossed,
  with the S track 0.7 um beside it; metal 2 near a well's edge also takes fringe to the
  substrate.
- Fix: the heads face the n-tap and a metal 1 bar joins them through 1 um poly tabs, the sources
  hop over it on metal 2, XMKV's drain rises between VDDA sources and the well reaches the ring:
  1.7 fF from VBP to VSS. The tracks are ordered SB, D, Y, KICK and H, S: 4.0 fF from S to Y.


CI over 30 minutes with every leaf extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: with all eight leaves extracted in the monitor's configuration, ``.ci/run`` took 1911 s
  on a clean clone of commit 0887777, and 1936 s (13 400 CPU-seconds) at 7c37b68, against 1561 s
  at 79c44ae with five leaves extracted. Every row was met in both runs, among them ``psrr_ref``
  33.46 dB and ``startup`` 17.69 us at ss_cold, 125 C.
- Cause: the work, not its scheduling. 13 400 CPU-seconds on eight threads take 1675 s with no
  idle core at all. The monitor's 59 runs are two thirds of it, and each extracted leaf adds its
  coupling capacitances and, with the drawn fingers, its devices to every one of them; the three
  new configurations add their own rows' runs.
- Not taken: running the blocks' configurations at a low priority (``nice -n 10``), which made
  the monitor's own stage slower (1748 s against 1605 s) and CI longer.
- Fix for now: the monitor's configuration simulates the error amplifier, the reference string
  and the start-up as their schematics, which carry the drawn fingers and junction areas, and
  each of the three is judged extracted in its own configuration. CI then took 1685 s at a03b4ae
  and 1766 s at aec0c9b, both clean clones with every figure the same. Every leaf extracted in
  the monitor needs either about 10 % less work in its runs or a machine with more cores; the
  profile's settling time, halved in a scratch copy, took only 1.1 s off a 63 s monitor run.
