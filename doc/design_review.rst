Design review
=============

Every failing case found in the reviews of the plan (DR), of the second reading of the plan (SR),
of the first cut (LR), of the changes made for LR-1 and LR-2 (RV, RW), of the plan's extension
to every block drawn and the I/O-rail threshold (IR), of the plan for the macro (MR) and of the
drawn trip path (LY), with what the project does about it.
The reviewers had no part in the design and got only the requirements and the plan or change.
A status names what shows it, and ``signoff/pending`` lists every row that is not met.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 28 20 10

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run
     - status
   * - DR-1
     - high
     - Trim polarity: PMOS switches driven through inverters made the trip fall with the code while the search assumes it rises; a part 20 mV low walks to code 31.
     - Bit k = 1 turns its switch off and puts 2^k units in series (``spice/trim_divider.sp``).
     - ``divider`` rows ``trim_span``, ``trim_step_sign``, ``trim_step_max``; monitor trip rows
     - met
   * - DR-2
     - high
     - A search keeping a bit while BOD is low ends below 1.62 V.
     - Result = highest BOD-low code plus one, saturating at 31 (``rtl/trim_ctrl.sv``).
     - ``monitor`` at tt 27 C (falling trip 1.620-1.632 V); logic bench boundary cases
     - met in the monitor and the logic bench
   * - DR-3
     - high
     - Hysteresis from a PTAT-biased cross-coupled load grows from 22 to 43 mV over temperature.
     - Hysteresis current VREF / R_H steered into one source resistor (``spice/comparator.sp``).
     - ``hysteresis`` and ``hysteresis_mismatch`` rows
     - met
   * - DR-4
     - high
     - Three plain 5 V diodes starve at 2.7-3.0 V; a two-diode pull-down keeps the leaker off at 3.0 V, -40 C.
     - Leg with a series res_high_po; one long NMOS diode and a res_high_po as the pull-down.
     - ``startup``, ``ref_sag`` at ss_cold and -40 C; crossings run
     - met
   * - DR-5
     - high
     - PRESET alone forces rail-good onto BOD (flop at 1, stopped clock, floating pin).
     - GOOD_A = good AND READY AND NOT PRESET, weak pull-down on PRESET, preset only with trim_en.
     - ``ramp`` case c (``ramp_hold``); logic bench
     - ramp met; met in the logic bench
   * - DR-6
     - high
     - The trimmed code in VCCD flops is lost at every reset.
     - TRIM = trim_en ? search : code_in, no flop on the operating path.
     - ``monitor`` second phase checks TRIM equals code_in; logic reset test
     - met in the monitor and the reset test
   * - DR-7
     - high
     - The search cannot tell 'not ready' from 'trip above 1.62 V' and trims to code 0.
     - RDY output; the search waits for it; err on RDY loss, a failed check or a pinned result.
     - ``monitor`` (start high from power-up); logic bench cases
     - met in the monitor and the logic bench
   * - DR-8
     - high
     - READY could rise before VREF is within 1 % or before the comparator has headroom.
     - READY = S AND a headroom replica, then a MIM delay; it falls at once.
     - ``ramp_hold``, ``ramp_settle``, ``startup`` (ready margin), ``startup_mismatch``
     - met
   * - DR-9
     - high
     - Offset underestimated 2.3x; untrimmed 3 sigma beyond the trim's reach.
     - Followers and load >= 300 um2, pair >= 200 um2, mirrors >= 300 um2.
     - ``trip_mismatch``; ``trim_range`` and ``untrimmed_trip`` through the model
     - trip_mismatch and trim_range met; untrimmed_trip (stretch) in model_mc
   * - DR-10
     - medium
     - The planted fault 'R2 one segment short' stays inside the trim's reach.
     - R1 as four equal units; plant 'R1 one unit short'.
     - the fault entry on ``trim_range``
     - ``fault_r1_unit_short`` fails trim_range (+264.6 mV at tt, model bench on a patched copy)
   * - DR-11
     - medium
     - The amplifier's tail is tightest at 125 C (VA ~0.54 V).
     - Level shift and tail chosen for 0.2 V at both ends.
     - ``ref_sag``, ``loop_pm``, ``function`` at ff_hot and 125 C; crossing fast and hot at 3.0 V
     - met
   * - DR-12
     - medium
     - A 1.2 MOhm divider draws over 2 uA at code 0 on the low-resistance corner.
     - Divider >= 1.45 MOhm at code 16.
     - ``divider_current``; crossings
     - met
   * - SR-1
     - high
     - Binding rows judged on the schematic core: emitter wiring and extracted capacitance would reach no binding row.
     - The extracted core (``layout`` with ``parasitics = "c"``) replaces the schematic in every bench of ``signoff/khatrip.toml``.
     - every transistor row of ``signoff/khatrip.toml``; ``signoff/ptat_core.toml``
     - fixed: drawn core in every bench
   * - SR-2
     - high
     - BOD reaching ``rst_n``, ``trim_en``, ``start`` or ``clk`` restarts the search at each trial that trips.
     - Integration rule in the README and ``rtl/trim_ctrl.sv``: these inputs never depend on BOD, and BOD is masked from the die's reset while ``trim_en`` is high.
     - logic bench case 'rst_n from BOD never finishes'
     - rule stated; logic bench case shows the hazard (200 restarts, no done in 2000 cycles)
   * - SR-3
     - medium
     - A final check that repeats a marginal decision flags good parts (about one in six).
     - Final trials at result + 1 (must trip) and result - 2 (must not).
     - logic bench noisy-marginal case
     - fixed in the RTL; met in the logic bench
   * - LR-1
     - high
     - VDDA 3.6 -> 2.7 V and back with 100 ns edges: a 1.54 V rail reads good for ~1 us, a 1.72 V rail reads brown-out; VREF -10 % / +10 %.
     - Tail biased from a degenerated core-current copy, not the VDDA-dependent leg; 8 pF compensation with its top plate on VBP; 8 pF VREF hold; start-up pull-down W 3 L 40 (``doc/failures.rst``).
     - ``vdda_step_release``, ``vdda_step_assert`` at every corner and -40/27/125 C
     - fixed
   * - LR-2
     - high
     - 100 mV of 200 kHz ripple moves the trip +10.5 to +12.6 mV and shrinks the hysteresis to 4-9 mV (-19 dB at the rail).
     - Same fix as LR-1; four recorded attempts in ``doc/failures.rst``. The compensated divider that met the trip's row was withdrawn (RW-1, RW-2).
     - ``psrr_ref``, ``psrr_trip``
     - VREF fixed (14.9-16.6 dB before, 33.9-35.1 dB after); trip 30 dB or better to 1 MHz, 13.6-15.8 dB at 10 MHz: ``psrr_trip`` unmet, in ``signoff/pending``
   * - LR-3
     - high
     - CI took 41.7 minutes; each monitor run 4-10 minutes.
     - Step cap of one rail edge, clock held low in the use phase, narrower brackets on the same grid, finer polling (``doc/failures.rst``).
     - CI's printed time
     - fixed: monitor 44-51 s a run at tt, ff_hot, ss_cold
   * - LR-4
     - medium
     - Headers and paragraph comments in netlists, benches and RTL.
     - New files follow the Style section; existing comments are rewritten with the design notes.
     - reading
     - fixed: comments rewritten, reasoning in ``doc/design.rst``
   * - LR-5
     - medium
     - Two document folders and two review tables without severities.
     - One folder ``doc/`` and this table.
     - reading
     - fixed
   * - LR-6
     - medium
     - ``benches/stability.sp`` re-types the top; a change to the top leaves it stale.
     - ``tests/test_stability_netlist.py`` compares its instances with the top's, VBP's split aside.
     - pytest
     - fixed
   * - LR-7
     - low
     - The compensation MIM's bottom plate (substrate parasitic) on VBP.
     - Top plate on VBP, bottom plate on VDDA (``XCC VBP VDDA``).
     - ``psrr``, ``vdda_step``; the amplifier's layout when drawn
     - fixed in the netlist
   * - RV-1
     - high
     - With a plain core-unit copy as the tail, a slow VDDA ramp latches VBP low and VREF at 2.4-2.7 V up to 2.7-3.03 V (ss, sf, -40 C, mismatch).
     - Copy degenerated by 45 kOhm (local loop gain ~0.6, one operating point).
     - scratch slow ramps and DC sweeps (``doc/failures.rst``); ``startup``, ``startup_mismatch``
     - fixed
   * - RV-2
     - medium
     - VREF/VDDA peaks at 0.037 near 316 kHz; 100 mV there moves the trip 4.8 mV.
     - 8 pF compensation and 8 pF hold.
     - ``psrr_ref``, ``psrr_trip``
     - fixed for VREF and for the trip up to 1 MHz (see LR-2)
   * - RW-1
     - medium
     - With speed-up MIMs matched to the divider at code 16, a 200 mV droop in 10 ns to 20 mV below the trip took 1.37 us at code 0 and 1.00 us at code 8 (ss, -40 C) against 0.38-0.46 us without them; at code 31 a fast fall to 3 mV above the trip asserted BOD.
     - Speed-up MIMs removed; the tap is a plain resistor divider again.
     - ``delay`` rows; ``doc/failures.rst`` (supply rejection)
     - fixed by removal
   * - RW-2
     - medium
     - With the speed-up MIMs the tap needed up to 16 us (ss, -40 C) to settle within 0.5 mV after a trim-code change, as long as a whole trim trial.
     - Speed-up MIMs removed (settling 0.2-1.8 us).
     - ``monitor`` trim search at every corner
     - fixed by removal
   * - RW-3
     - low
     - At ff, 125 C, a 100 ns VDDA step 2.7 -> 3.6 V moves VREF ~1 % for ~0.3 us, ~12 mV at the rail: a rail 10 mV above the trip is asserted and held by the hysteresis (15 mV passes).
     - None in the circuit: with the trimmed trips at 1.614-1.628 V, a 12 mV excursion for 0.3 us stays inside the 1.590-1.650 V window. It is a dynamic term of the trip for 100 ns VDDA steps, on top of the static spread.
     - ``vdda_step`` (rails 1.54 / 1.72 V)
     - accepted, in the budget
   * - IR-1
     - high
     - With the I/O trip at code 16 half a step below 2.80 V, a part with no error trims to code 16 and its I/O trip lands 8.9 mV low; with the corners and 3 sigma offset the sum reaches -55 mV against -50.
     - The I/O trip at code 16 is placed at 2.80 / 1.625 of the core's (bottom 69.5 units, top 71 2/3 units plus the segments), with no half-step offset; the top trim of IR-2 needs no curvature centring.
     - ``monitor`` at tt, 27 C, 3.3 V: I/O trip minus 2.80 / 1.625 of the core trip, -0.40 mV (``io_ratio_error_mv``, CI run of 79c44ae); ``tracking`` at code 16, -0.60 to +0.09 mV (DC, every corner, -40 and 125 C)
     - fixed
   * - IR-2
     - medium
     - A bottom trim follows a 1/B law against the core's linear top trim, so after the core's trim the I/O trip is high by +3 mV at codes 12 and 20 and +7.5 to +13.5 mV at codes 8-9 and 22-24.
     - The plan's bottom trim, built first, bent by 13.6-13.9 mV over codes 8-24 (±6.8-7.0 mV at best centring against the row's ±6 mV, scratch ``tracking`` run at tt), and no centring or segment sizing reaches ±6 mV by hand (±6.43 mV, ±5.65 mV with non-binary segments before switch resistance). The I/O divider is trimmed at the top instead, by PMOS switches behind VCCD-to-VDDIO up-shifters (the plan's fallback), so both trips are linear in the code.
     - ``io_tracking`` at codes 8-24: -1.02 to +0.30 mV at every corner, -40 and 125 C (CI run of 79c44ae); ``make io-codes``, the monitor with ``code_in`` forced to 9 and 22 against the model: I/O trip 2.6736 V at code 9 and 2.9045 V at code 22 against the model's 2.6736 and 2.9043 V (0.0 and +0.2 mV), core trip 1.5519 and 1.6865 V against 1.5520 and 1.6855 V, I/O trip minus 2.80 / 1.625 of the core's -0.46 and -1.39 mV (tt, 27 C, 3.3 V, sources of 79c44ae)
     - fixed by the top trim
   * - IR-3
     - medium
     - CI at 1840 s already, while a second channel and seven drawn configurations each add time.
     - One monitor run at tt, 27 C, 3.3 V on an idle machine: 31.0 s before the I/O channel (commit 2fe8040, four blocks extracted) and 64.9 s with both channels and the five drawn blocks extracted, after KLU and the other savings in ``doc/failures.rst`` (CI over 30 minutes with the I/O channel). The configurations run side by side; the I/O mismatch stays in CI.
     - CI's printed time (1561 s on a clean clone of 79c44ae, 1607 and 1753 s on working copies just before it); the two timed runs
     - met, with a thin margin
   * - IR-4
     - low
     - The I/O decisions happen at VCCD 1.575-1.70 V, so the NMOS switches' gate drive at 1.5 and 1.95 V is never exercised; a 1 kOhm switch moves the I/O trip 4.7 mV at code 15 between the two rails.
     - With the top trim the switches are PMOS whose gates swing to VDDIO through up-shifters, so the core rail only drives the shifters' inputs; a closed switch has 0.34-0.51 kOhm (0.025-0.037 of a unit) at the I/O trip from ss, -40 C to ff, 125 C, matched in units to the core divider's 0.33-0.42 kOhm.
     - ``io_tracking`` at VCCD 1.5 and 1.95 V, every corner, -40 and 125 C: the I/O trip moves by 0.000 mV between the two rails (``rail_shift_worst_mv``)
     - fixed
   * - IR-5
     - low
     - The trim divider's half unit (``xf2h``, l = 9.5) drawn as a full stripe moves code 16 up 5.2 mV, and drawn at half length it is a different device.
     - The half unit is two unit stripes in parallel (``xf2h``, ``xf2i``) in the schematic and in the array.
     - trim_divider's LVS; divider bench at tt: trip at code 16 1.6251 V before, 1.6248 V after (schematic)
     - fixed
   * - MR-1
     - high
     - ``psrr_ref`` has little margin, so a long VBP route beside VSS in the macro, or an SoC metal 5 strap over the compensation MIM, could cost it more than it has.
     - Inside the leaves, VBP lies over VDDA wells and the compensation MIM's bottom plate is on VDDA: the drawn error amplifier adds 2.3 fF and the start-up 1.7 fF from VBP to VSS (``doc/layout.rst``). The macro's routing, LEF obstructions and its C(VBP, VSS) belong to the macro, which is not built yet.
     - ``psrr`` with every leaf extracted: 33.46 dB worst (ss_cold, 125 C, CI run of 0887777); the macro's own rows when it is built
     - leaves met; macro open
   * - MR-2
     - high
     - A flat macro as the configuration's only drawn cell would hide the leaves' layouts from the benches that instantiate leaves, and loop_pm cannot run on it.
     - ``signoff/khatrip.toml`` lists every leaf extracted. The wire-load file and ``signoff/macro.toml`` come with the macro.
     - the macro's configuration, when it is built
     - open (macro)
   * - MR-3
     - high
     - ``fault_compensation_mim`` edited the amplifier's schematic alone, which no longer reaches the simulation once the amplifier is extracted.
     - The patch edits ``layout/error_amp.py`` with ``spice/error_amp.sp``, and its entry is built by ``make gds``.
     - faults check of ``signoff/khatrip.toml``: caught with error_amp extracted (CI run of 0887777, 2-4 false releases) and as its schematic (CI run of a03b4ae)
     - fixed
   * - MR-4
     - medium
     - The macro's monitor in two configurations would double CI's longest runs.
     - Belongs to the macro: its monitor runs only in ``signoff/macro.toml``.
     - CI's time when the macro is built
     - open (macro)
   * - MR-5
     - medium
     - A behavioural view that watches only the rails would release BOD with VDDA absent or late.
     - Belongs to the macro's behavioural view, not built yet.
     - the view's Icarus bench, when it is built
     - open (macro)
   * - LY-1
     - low
     - The layout notes said a linear gradient cancels in the trim divider's ratio at every code; only the conducting top stripes count, so it holds at code 31 alone.
     - Notes corrected (``doc/layout.rst``, trim divider).
     - reading
     - fixed
   * - LY-2
     - low
     - The trim divider's metal 3 VCCD strap covered the body of stripe 23 (segment 0), the only unit with metal over it.
     - The strap leaves the upper head upwards and runs round the array's left end.
     - layout picture; trim_divider's DRC, LVS and ``trip_delay_drawn`` (0.339 us), working tree of 0887777
     - fixed
   * - LY-3
     - low
     - R_S and R_H are not interleaved, though the notes said so, and R_S had one dummy on its left.
     - Notes corrected; a second left dummy.
     - reading; comparator's DRC and LVS
     - fixed
   * - LY-4
     - low
     - G, which swings the whole of VDDA, ran 93 um beside BB, the bleeds' high-impedance gate.
     - Track 7 left empty; G and the tracks above it moved up one pitch.
     - comparator's extraction: C(G, BB) 7.78 fF before (CI of 79c44ae), 3.55 fF after
     - fixed
   * - LY-5
     - low
     - The drawn R_S and R_H have 4 and 216 heads against the schematic's 2 and 8, so the schematic's hysteresis ratio was about 3.5 % above the drawn one.
     - ``spice/comparator.sp`` writes R_S and R_H as the drawn stripes.
     - ``monitor`` and ``model`` at tt, schematic and extracted, before and after (``doc/layout.rst``, comparator): the schematic's hysteresis down by up to 1.06 mV, the extracted unchanged
     - fixed
