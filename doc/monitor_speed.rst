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
