======================================
khatrip: cases held from plan reviews
======================================

Cases found by reading the plan and the specification that held for the plan, each with what
the project does about it. The first review's findings are DR-1 to DR-12 in ``docs/review.md``.

Binding rows on the schematic core
----------------------------------

The specification wants binding rows from transistors with an extracted core. The benches of
``signoff/khatrip.toml`` (trip, hysteresis, sag, ramp, delay, stability) simulate the seven
schematic leaf blocks; the drawn PTAT core would be judged only in its own configuration on one
row. Wiring resistance in one emitter branch (100 Ohm at 5 uA is 0.5 mV at the amplifier input,
about 7 mV at the rail) and extracted capacitance on VA, VB and VBP (loop phase and start-up)
would then reach no binding row.

Rule: once the core is drawn, its extracted netlist (``layout`` key with ``parasitics = "c"``
on ``ptat_core`` in ``signoff/khatrip.toml``) replaces the schematic one in every transistor
bench of that configuration. Until then the binding rows stand in ``signoff/pending`` under
``drawn_core``.

The trim search must not be reset by BOD
----------------------------------------

BOD is the die's brown-out signal and the natural source of the core reset, but every trim trial
whose trip lies above the 1.62 V rail, and every PRESET pulse, raises BOD by design. If BOD
reached ``rst_n`` (or ``trim_en``, ``start`` or ``clk``) of ``trim_ctrl``, or of the test logic
that drives them, the search would restart at its first bit on such a trial and never finish.

Rule, stated in the port table of the README and in ``rtl/trim_ctrl.sv``: ``rst_n``,
``trim_en``, ``start`` and ``clk`` must not depend on BOD, and the die masks BOD from its reset
while ``trim_en`` is high. The benches drive these inputs from their own sources.

The final check must not repeat a marginal decision
---------------------------------------------------

A final check that repeats the result's own trial, or the trial just below it, repeats the one
decision that may sit within the comparator's noise (about 0.8 mV rms estimated) of 1.62 V, and
would flag good parts. With 10 mV steps, about one part in six has a code that close.

Rule, in ``rtl/trim_ctrl.sv``: the final check trials one code further out on each side. The
trial at result + 1 must trip (BOD high) and the trial at result - 2 must not (BOD low); each
lies about a step away from the rail, so noise cannot flip it. The lower trial is skipped when
result - 2 is below 0 (result 0 or 1), and the upper one when result + 1 is above 31 (a result
pinned at 31 raises ``err`` anyway).
