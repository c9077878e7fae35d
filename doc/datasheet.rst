khatrip: core-rail brown-out monitor
====================================

khatrip watches the 1.8 V core rail (VCCD) of a SKY130 die and raises BOD when the rail falls
below 1.62 V. After one trim at 27 C the falling trip holds within ±30 mV over VDDA 3.0 to
3.6 V, -40 to 125 C, process and mismatch, with 20 to 40 mV of hysteresis. The reference is a
series bandgap whose error amplifier has an NMOS input pair behind PMOS source followers. The
followers lift both VBE inputs into the pair's range and the pair's PMOS load sets the mirror
gate at VDDA minus VSG, so the reference stays within 1 % when VDDA sags to 2.7 V. A 5-bit
divider on the rail sets the trip in 10 mV steps, and a small synthesised block finds the code
by a binary search. A second falling threshold watches the 3.3 V I/O rail (VDDIO) at 2.80 V,
with 35 to 70 mV of hysteresis, and takes the same trim code, so one search and one stored code
serve both.

All figures here come from one CI run (``.ci/run`` on a clean clone of commit a03b4ae, ngspice 45 on
the sky130A models), unless a row names another run. The source column says what was
simulated:

- **extracted**: five of the eight drawn blocks (PTAT core, comparator, trim divider,
  down-shifters and I/O divider) extracted by signoff, capacitance only, with the error
  amplifier, the reference string and the start-up as their schematics, which carry the drawn
  fingers and junction areas, and the top level's estimated wire loads between them. Each of
  those three is judged extracted in its own configuration (below).
- **schematic**: schematics only
- **model**: ``model/equations.py`` with parameters from block runs of the same corner, which
  themselves use the extracted blocks

Block diagram
-------------

::

    VDDA 3.0-3.6 V                                                  VCCD 1.5-1.95 V (sensed)
      |  +-----------+ VBP  +-------------+ KICK                         |
      +--| error_amp |----->| ptat_core   |<------+               +--------------+
      |  | level-    |<-VA--| Q1 x1, Q2 x8|       |               | trim_divider |<-- TRIM[4:0]
      |  | shifted   |<-VB--| Q3 x8, R1,  |  +---------+          | 1-2-4-8-16   |
      |  +-----------+      | mirror      |  | startup |--READY-+ | segments     |
      |                     +------+------+  +---------+        | +------+-------+
      |                       VR   |  VQ3                       |        | VTAP
      |                     +------+------+                     v        |
      |                     | vref_string |--VREF 1.24 V->+---------------v----+
      |                     +-------------+               | comparator         |<-- PRESET
      |                                                   | PMOS pair, R-ratio |
      |                                                   | hysteresis         |
      |                                                   +---+-----------+----+
      |                                                GOOD_A |     READY |
      |                                                   +---v-----------v----+
      |                                                   | level_down on VCCD |--> BOD, RDY
      |                                                   +--------------------+
      trim_ctrl (rtl/trim_ctrl.sv, sky130_fd_sc_hd on VCCD): TRIM = trim_en ? search : code_in

    VDDIO 3.0-3.6 V (sensed)
      |  +------------+ VTAP_IO  +------------+ GOOD_IO_A  +------------+
      +--| io_divider |--------->| comparator |----------->| level_down |--> BOD_IO
         | 1-2-4-8-16 |   VREF ->| (second)   |   READY -->| (second)   |
         | top trim   |  PRESET->+------------+            +------------+
         +------------+
           ^ TRIM[4:0], through up-shifters to VDDIO

The falling trip is

   V_fall = (VREF + Vos) / ratio(code)

with VREF about 1.2375 V at tt, Vos the comparator's falling threshold at the tap minus VREF,
and ratio(code) the divider's tap ratio at the code. Each code step raises the trip by about
10 mV, and code 16 is nominal. The I/O trip is

   V_fall,IO = (VREF + Vos,IO) / ratio_IO(code)

with the second comparator's own offset. Both dividers are trimmed at the top, so
ratio / ratio_IO is 2.80 / 1.625 at every code within 0.04 %, and the code that puts the core
trip just above 1.62 V puts the I/O trip near 2.80 V.

Pins
----

=========  ===============  ======  ===========  ================================================
pin        direction        domain  range        function
=========  ===============  ======  ===========  ================================================
VDDA       supply           analog  3.0-3.6 V    analog supply (bandgap, comparator)
VCCD       supply, sensed   core    1.5-1.95 V   the monitored rail; supplies the divider and the
                                                 down-shifters
VSS        ground           both    0 V          shared ground
TRIM[4:0]  input            VCCD    0 / VCCD     trim code; bit k high raises the trip by 2^k steps
PRESET     input            VCCD    0 / VCCD     high forces the comparator to rail-good for the
                                                 next falling decision and holds BOD high; weak
                                                 pull-down inside
BOD        output           VCCD    0 / VCCD     high while the rail is below the trip, PRESET is
                                                 high, or the monitor is not ready
RDY        output           VCCD    0 / VCCD     high when the reference has settled and the
                                                 comparator has headroom
VDDIO      supply, sensed   I/O     0-3.6 V      the monitored I/O rail; only the I/O divider
                                                 draws from it (2.2 uA at most at 3.6 V)
BOD_IO     output           VCCD    0 / VCCD     high while VDDIO is below its trip, PRESET is
                                                 high, or the monitor is not ready
=========  ===============  ======  ===========  ================================================

The trim logic (``rtl/trim_ctrl.sv``, sky130_fd_sc_hd on VCCD) has these ports:

=============  =========  ==============================================================
port           direction  function
=============  =========  ==============================================================
clk            input      up to 2 MHz
rst_n          input      asynchronous reset, active low
trim_en        input      high during the search; tied low in the product
start          input      starts a search while trim_en is high
code_in[4:0]   input      the stored code, static
bod, rdy       input      the monitor's BOD and RDY, through two-flop synchronisers
trim[4:0]      output     to TRIM; trim_en ? search register : code_in
preset         output     to PRESET; low whenever trim_en is low
done, err      output     the search has ended; err marks a failed search
=============  =========  ==============================================================

Operating conditions
--------------------

==========================  ========  ========  ========  ====
parameter                   min       typ       max       unit
==========================  ========  ========  ========  ====
VDDA                        3.0       3.3       3.6       V
VCCD, monitored             1.5       1.8       1.95      V
VDDIO, monitored            3.0       3.3       3.6       V
Junction temperature        -40       27        125       C
trim_ctrl clock                                 2         MHz
==========================  ========  ========  ========  ====

The trim is made at VCCD 1.62 V, 27 C and VDDA 3.3 V.

Corners of the CI run: tt (3.3 V, 27 C, rail 1.8 V), ss_cold (ss, 3.0 V, -40 C, resistors and
capacitors high, rail 1.5 V) and ff_hot (ff, 3.6 V, 125 C, resistors and capacitors low, rail
1.95 V). Rows marked "all" also run each corner's process at -40, 27 and 125 C, and at VDDA 3.0
and 3.6 V where they ask for it. Every trim is made at 27 C, VDDA 3.3 V and a 1.62 V rail by the
trim logic itself, co-simulated in the same ngspice process.

Electrical characteristics
--------------------------

Typical values are at tt, 27 C, VDDA 3.3 V and a 1.8 V rail.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - source, bench
   * - Falling trip after trim
     - all
     - 1.6166 V
     - 1.6244 V
     - 1.6249 V
     - 1.590-1.650 V
     - extracted, monitor
   * - Falling trip after trim, mismatch
     - tt, 20 samples each at -40 and 125 C
     - 1.6105 V
     -
     - 1.6269 V
     - 1.590-1.650 V
     - extracted, monitor
   * - Hysteresis, rail-referred
     - all
     - 28.56 mV
     - 29.74 mV
     - 30.91 mV
     - 20-40 mV
     - extracted, monitor
   * - Hysteresis, mismatch
     - as the trip's mismatch
     - 27.98 mV
     -
     - 30.62 mV
     - 20-40 mV
     - extracted, monitor
   * - Wrong output states after trim
     - all, mismatch, and tt alone
     - 0
     - 0
     - 0
     - 0
     - extracted, monitor
   * - Trim code found
     - 59 monitor runs
     - 12
     - 16
     - 21
     -
     - extracted, monitor
   * - Trip delay, 20 mV rail overdrive
     - all, rail step from 30 mV above the trip to 20 mV below it
     - 0.322 us
     - 0.404 us
     - 0.493 us
     - 1.0 us max
     - extracted, delay
   * - VDDA current, both channels
     - tt
     -
     - 43.6 uA
     -
     - 55 uA max
     - extracted, current
   * - Divider current, code 0
     - each corner at its rail
     - 1.03 uA
     - 1.34 uA
     - 1.61 uA
     - 2.0 uA max
     - extracted, current
   * - Reference change, VDDA 3.3 to 2.7 V
     - all
     - +0.000 %
     - +0.017 %
     - +0.030 %
     - ±1 %
     - extracted, sag
   * - False releases through a 10 us VDDA ramp
     - all, three rail cases
     - 0
     - 0
     - 0
     - 0
     - extracted, ramp
   * - Output correct after the ramp's end
     - as above
     - 6.43 us
     - 9.05 us
     - 11.30 us
     - 20 us max
     - extracted, ramp
   * - False releases and assertions, VDDA steps 2.7-3.6 V, 100 ns and 1 us edges
     - all
     - 0
     - 0
     - 0
     - 0
     - extracted, vdda_step
   * - VDDA to VREF rejection, worst 1 kHz-10 MHz
     - all
     - 33.38 dB
     - 34.07 dB
     - 34.64 dB
     - 33 dB min
     - extracted, psrr
   * - VDDA to trip rejection, rail-referred, worst 1 kHz-10 MHz
     - all
     - 9.22 dB
     - 16.07 dB
     - 17.90 dB
     - 30 dB min, not met
     - extracted, psrr
   * - Error amplifier loop phase margin
     - all
     - 80.8 deg
     - 81.9 deg
     - 82.9 deg
     - 45 deg min
     - extracted, stability
   * - VREF within 1 % after a 10 us ramp from zero, from the ramp's start
     - all
     - 11.67 us
     - 13.66 us
     - 18.83 us
     - 20 us max
     - extracted, startup
   * - The same, mismatch
     - tt, 10 samples at -40 C
     - 14.07 us
     -
     - 14.39 us
     - 20 us max
     - extracted, startup
   * - Reference drift, box method
     - each corner, -40 to 125 C
     - 29.4 ppm/C
     - 31.6 ppm/C
     - 33.4 ppm/C
     - 60 ppm/C max
     - extracted, refdrift
   * - Trim span, trip(31) - trip(0)
     - each corner, rail 1.62 V
     - 317.9 mV
     - 318.0 mV
     - 318.1 mV
     - 280-340 mV
     - extracted, divider
   * - Trim step
     - each corner
     - 9.98 mV
     -
     - 11.24 mV
     - 8-12 mV
     - extracted, divider
   * - Untrimmed trip error, code 16
     - each corner
     - -2.56 mV
     - +4.29 mV
     - +4.29 mV
     - ±150 mV
     - model, model
   * - Untrimmed trip error, 3 sigma
     - tt, 30 samples
     - -60.6 mV
     -
     - +51.5 mV
     - ±120 mV (stretch)
     - model, model_mc
   * - Model trip minus transistor trip, code 16
     - each corner
     - -1.30 mV
     - -0.05 mV
     - +0.18 mV
     - ±5 mV
     - model and extracted, model
   * - I/O falling trip, core's code
     - all
     - 2.7850 V
     - 2.7986 V
     - 2.8002 V
     - 2.75-2.85 V
     - extracted, monitor
   * - I/O falling trip, core's code, mismatch
     - tt, 20 samples each at -40 and 125 C
     - 2.7603 V
     -
     - 2.8064 V
     - 2.75-2.85 V
     - extracted, monitor
   * - I/O hysteresis, VDDIO-referred
     - all
     - 48.24 mV
     - 51.37 mV
     - 52.93 mV
     - 35-70 mV
     - extracted, monitor
   * - I/O hysteresis, mismatch
     - as the trip's mismatch
     - 48.63 mV
     -
     - 52.93 mV
     - 35-70 mV
     - extracted, monitor
   * - Wrong BOD_IO states
     - all, mismatch, and tt alone
     - 0
     - 0
     - 0
     - 0
     - extracted, monitor
   * - I/O trip, VDDIO tied to VDDA, VDDA falling
     - all
     - 2.7857 V
     - 2.7992 V
     - 2.8003 V
     - 2.75-2.85 V
     - extracted, io_tied
   * - Wrong BOD, RDY or BOD_IO states, VDDIO tied to VDDA
     - all
     - 0
     - 0
     - 0
     - 0
     - extracted, io_tied
   * - I/O trip delay, 35 mV VDDIO overdrive
     - all, VDDIO step from 30 mV above the I/O trip to 35 mV below it
     - 0.436 us
     - 0.548 us
     - 0.672 us
     - 1.0 us max
     - extracted, io_delay
   * - VDDIO current at 3.6 V, worst code
     - each corner, -40 and 125 C
     - 1.57 uA
     -
     - 2.21 uA
     - 2.5 uA max
     - extracted, tracking
   * - I/O trip error with the core's code, codes 8-24 (DC)
     - each corner, -40 and 125 C, VCCD 1.5 and 1.95 V
     - -1.02 mV
     -
     - +0.30 mV
     - ±6 mV
     - extracted, tracking
   * - False BOD_IO releases, VDDIO and VDDA ramps
     - all
     - 0
     - 0
     - 0
     - 0
     - extracted, ramp
   * - Model I/O trip minus transistor I/O trip, code 16
     - each corner
     - +0.25 mV
     - +0.25 mV
     - +0.44 mV
     - ±5 mV
     - model and extracted, model
   * - I/O trip error after the core's trim
     - tt, 30 samples
     - -14.5 mV
     - +1.2 mV (mean)
     - +19.4 mV
     - ±50 mV (stretch)
     - model, model_mc

From the nominal rail the delay is longer, because the divider tap must first slew down to VREF.
The core's delay from 1.8 V or 1.95 V stays within 1.0 us. The I/O delay from VDDIO 3.3 V fails
the 1.0 us row at ss_cold, and from 3.6 V it fails it at tt as well. No CI bench steps from these
levels; the cases come from a run of the whole monitor outside CI, every leaf extracted.

The trim logic was checked in the same run:

=====================================================  ======================  ================
quantity                                               conditions              value
=====================================================  ======================  ================
Failed checks, self-checking testbench (46 cases)      Icarus, logic bench     0
Unknown outputs during and after reset                 Icarus, logic bench     0
Worst setup / hold slack, 2 MHz, 5 % derate            ss_n40C_1v40 Liberty    3.633 / 1.051 ns
Worst setup / hold slack, 2 MHz, 5 % derate            ff_n40C_1v95 Liberty    4.803 / 0.118 ns
Routing DRC and antenna violations                     sky130hd, flow bench    0
Design area                                            44 % utilisation        2973 um2
=====================================================  ======================  ================

Every leaf block is drawn, each by its own gdstk script. Every one is clean in KLayout's and Magic's
DRC, matches its schematic in LVS and meets the row that its own configuration holds it to with
the block extracted (``signoff run signoff/BLOCK.toml``, SIGNOFF PASS in the same CI run):

==============  ==============  ==========  ==========  ================================  ===============
block           size (um)       area (um2)  wiring, fF  row on the drawn block            worst, limit
==============  ==============  ==========  ==========  ================================  ===============
ptat_core       193.2 x 36.9    7118        776         reference change, VDDA 3.3-2.7 V  0.021 %, ±1 %
comparator      177.4 x 60.7    10760       665         trip delay, 20 mV overdrive       0.471 us, 1 us
trim_divider    179.5 x 47.7    8557        391         trip delay, 20 mV overdrive       0.339 us, 1 us
level_down      22.06 x 9.46    209         26          false releases, 10 us VDDA ramp   0, 0
io_divider      184.5 x 80.3    14815       423         I/O trip error, codes 8-24 (DC)   -1.008 mV, ±6 mV
error_amp       265.9 x 86.8    23069       1621        loop phase margin                 78.7 deg, 45 deg
vref_string     69.5 x 102.3    7103        77          reference drift, box method       33.4 ppm/C, 60
startup         155.5 x 40.5    6302        698         VREF within 1 %, 10 us ramp       18.33 us, 20 us
==============  ==============  ==========  ==========  ================================  ===============

Each configuration simulates its own block extracted and the others as schematics, so its delay
differs from the monitor's, where five are extracted. The comparator and the down-shifter
serve both channels, as two instances of the same drawn cells.

The rail-referred rejection of VDDA is 30.2-31.1 dB at 1 MHz and falls to 9.2-17.9 dB at 10 MHz,
where the rail reaches the comparator through the divider's 0.27 MOhm and the comparator's input
capacitance. This row is not met. Four attempts are recorded in ``doc/failures.rst`` and it
stays in ``signoff/pending``. The rejection is a small-signal figure at the comparator's switching
point. In transient the comparator's own bandwidth averages ripple above 1 MHz, so the trips move
far less than it suggests (next section).

I/O-rail threshold
------------------

The I/O channel is a second divider on VDDIO, a second comparator on the shared VREF and a
second down-shifter, whose output is BOD_IO. It shares PRESET and READY with the core channel,
so BOD_IO is high during every trim trial and until RDY rises, as BOD is.

**One trim for both.** The untrimmed trip error is mostly VREF's (14.4 mV sigma at the
reference, 1.2 %), and that error is common to both channels. The I/O divider is trimmed at the
top like the core divider, with its own up-shifted copies of TRIM[4:0], and its units are
counted so that its trip moves by the same fraction per code: the code that the core's search
finds sets the I/O trip as well. What the core's trim cannot remove from the I/O trip is the
difference of the two comparators' offsets, about 2.3 times their difference at the tap, and
the core's quantisation (0 to +11 mV) carried over by 1.72. The ``tracking`` bench shows the I/O
trip within -1.02 to +0.30 mV of 2.80 / 1.625 of the core's at codes 8 to 24 at every corner, -40 and
125 C, and for the core rail at 1.5 and 1.95 V, which reaches the I/O divider only through the
shifters' inputs.

**Before and after the core's trim** (model, ``model_mc``, tt, 30 fixed-seed samples; and
transistors, the monitor's runs):

=================================================  ========  =======  =================  ===================
case                                               mean      sigma    range              mean ± 3 sigma
=================================================  ========  =======  =================  ===================
Model, code 16 (untrimmed)                         -15.5 mV  31.9 mV  -92.5 to +49.6 mV  -111.1 to +80.1 mV
Model, the code of the core's trim                 +1.2 mV   9.1 mV   -14.5 to +19.4 mV  -26.2 to +28.6 mV
Monitor, corners, code 16 found                                       -15.0 to +0.2 mV
Monitor, mismatch, codes 12 to 21 found                               -39.7 to +6.5 mV
=================================================  ========  =======  =================  ===================

The model's rows are tt, 27 C, 30 samples. The monitor's corners are every corner at -40, 27 and
125 C with VDDA 3.0 and 3.6 V, and its mismatch runs 20 samples each at -40 and 125 C at tt, each
with its own search. All figures are the I/O trip minus 2.80 V. The core's trim takes the sigma
from 31.9 to 9.1 mV: what it leaves is the two comparators' offset difference (2.73 mV sigma at the
tap, about 6.2 mV at VDDIO) and the core's quantisation carried over by 1.72, and, in the monitor's
runs, the trip's change from 27 C (-13.3 mV at -40 C, tt, VDDA 3.0 V, where the core's trip moves
-7.3 mV).

**VDDIO tied to VDDA.** BOD_IO is then a brown-out flag for VDDA itself at 2.80 V (``io_tied``:
2.7857 to 2.8003 V with VDDA falling slowly, every corner, -40, 27 and 125 C, with RDY high and BOD
low down to that point). The core channel's reference holds within 1 % down to 2.7 V, so BOD stays
valid below the I/O trip. The user must:

- count the I/O divider's current (at most 2.2 uA at 3.6 V) in VDDA's budget;
- treat BOD_IO high as VDDA low, and not as a fault of the I/O pads;
- make the trim with VDDA at 3.3 V as usual, since VDDIO takes no part in it.

**Power sequence.** VDDIO may rise before or after VDDA. With VDDIO up first BOD_IO is held high
through the VDDA ramp until RDY, and with VDDA up first BOD_IO stays high while VDDIO ramps from
zero until VDDIO passes its trip (``io_ramp``, 0 false releases at every corner and temperature).
At power-up BOD falls about 50-80 ns after RDY rises, BOD being high meanwhile.

VDDA ripple
-----------

The ``ripple`` bench runs two copies of the monitor at code 16 on one rail that falls at
1.5 mV/us through the trip and rises back through the release. One copy has a clean VDDA, the
other 100 mV (amplitude) of sine ripple on VDDA, and the bench compares where each copy's BOD
changes and counts BOD edges beyond one assertion and one release. All four drawn blocks are
extracted. The figures come from one run of ``make ripple`` (outside CI) on commit 95263fe,
before the I/O channel was added, and have not been run again since; its comparator's load on
VREF and the hold MIM's 9 pF (8 pF then) are not in them.

=========  =========  ============  ============  ===============  ===========
corner     ripple     falling trip  rising trip   hysteresis with  extra BOD
                      shift         shift         ripple           edges
=========  =========  ============  ============  ===============  ===========
tt         200 kHz    -0.87 mV      +0.63 mV      35.51 mV         0
tt         1 MHz      +0.29 mV      +0.25 mV      33.98 mV         0
tt         3 MHz      +0.32 mV      +0.51 mV      34.21 mV         0
tt         10 MHz     +0.84 mV      +1.09 mV      34.27 mV         0
ss_cold    200 kHz    -1.16 mV      -0.05 mV      36.21 mV         0
ss_cold    1 MHz      -0.10 mV      +0.16 mV      35.36 mV         0
ss_cold    3 MHz      +0.18 mV      +0.36 mV      35.28 mV         0
ss_cold    10 MHz     -0.32 mV      -0.34 mV      35.08 mV         0
ff_hot     200 kHz    +0.04 mV      -2.62 mV      30.40 mV         0
ff_hot     1 MHz      +0.16 mV      -0.22 mV      32.67 mV         0
ff_hot     3 MHz      +0.06 mV      0.00 mV       33.00 mV         0
ff_hot     10 MHz     -0.12 mV      -0.13 mV      33.04 mV         0
=========  =========  ============  ============  ===============  ===========

100 mV of ripple anywhere from 200 kHz to 10 MHz moves either trip by at most 2.6 mV and adds
no BOD edge at any corner. The clean copy's hysteresis on this ramp is 34.1, 35.1 and 33.1 mV at
tt, ss_cold and ff_hot, above the monitor's 28-30 mV, because each decision lags the ramp by the
comparator's delay at a small overdrive. The lag is the same in both copies and cancels in the
shifts.

Trim procedure
--------------

The trim is made once, on the tester:

1. Hold VCCD at 1.62 V at 27 C with VDDA at 3.3 V.
2. Raise ``trim_en``, then pulse ``start``. The search waits for RDY.
3. For each bit, MSB first, the logic sets the trial code, pulses PRESET for 8 us, waits a
   decision window of 8 us and samples BOD. The result is the lowest code whose falling trip is
   at or above 1.62 V.
4. A final check trials result + 1 (must trip) and result - 2 (must not, skipped below code 0).
   ``err`` rises on a failed check, a result pinned at 0 or 31, or RDY lost.
5. When ``done`` rises with ``err`` low, store ``trim[4:0]`` (fuses), drive it on ``code_in``
   and lower ``trim_en``.

In the monitor bench (1 MHz clock) the search ended 150 us after VDDA started to rise. With
``trim_en`` low the code on TRIM is ``code_in`` through a mux, so it needs no flop and survives
every reset and rail collapse.

**Integration rule.** ``rst_n``, ``trim_en``, ``start`` and ``clk`` of trim_ctrl, and the test
logic that drives them, must not depend on BOD, and the die must mask BOD from its reset while
``trim_en`` is high. Every PRESET pulse and every trial whose trip lies above the rail raises
BOD by design, so a reset taken from BOD restarts the search at its first bit and it never
finishes. The logic testbench keeps this case (``bod_reset_never_finishes``).

Offset and trip error
---------------------

Before trim, at code 16 (model, from the mismatch bench ``model_mc``, tt, 30 fixed-seed
samples, each with its own bandgap, divider and comparator runs):

====================================  =========  ========  ===================  ===================
quantity                              mean       sigma     sample range         mean ± 3 sigma
====================================  =========  ========  ===================  ===================
Comparator offset at the tap (Vos)    -0.92 mV   1.92 mV   -5.54 to +2.74 mV
VREF                                  1.2307 V   14.4 mV
Untrimmed trip error (trip - 1.62 V)  -4.54 mV   18.68 mV  -48.8 to +33.1 mV    -60.6 to +51.5 mV
Code a trim would choose                                   13 to 21
====================================  =========  ========  ===================  ===================

The untrimmed error is mostly the reference's: 14.4 mV of VREF sigma is 18.9 mV at the rail
through the divider's 1.31, against 2.5 mV for the comparator's offset. The I/O comparator's
offset has 1.86 mV of sigma, and the difference of the two, which the core's trim cannot remove
from the I/O trip, 2.73 mV. The samples draw the mismatch of every device in the netlists, so the
draws changed when the error amplifier and the start-up were written as their drawn fingers:
VREF's sigma was 16.6 mV in the CI run of 79c44ae, 19.6 mV with every leaf extracted (CI run of
0887777) and is 14.4 mV here, and its mean 1.2404, 1.2334 and 1.2307 V. Each is an estimate from
30 samples, whose sigma is itself uncertain by about 13 %.

After trim (transistors, from the monitor's runs):

==============================================================  =================  =========
case                                                            trip error         codes
==============================================================  =================  =========
Corners, -40/27/125 C, VDDA 3.0/3.3/3.6 V                        -3.4 to +4.9 mV   16
Mismatch, tt, 20 samples each at -40 and 125 C                   -9.5 to +6.9 mV   12 to 21
==============================================================  =================  =========

The search leaves the trip at 27 C up to one code step (about 10 mV) above 1.62 V, since the
result is the lowest code whose trip is at or above 1.62 V. The rest of the error is the trip's
change from 27 C to the temperature and supply of the run (-7.3 mV at -40 C and -2.0 mV at
125 C at tt, 3.0 V).

Noise
-----

These figures are estimates from ``.noise``, since ngspice's devices make no noise in a
transient. They come from the model bench at each corner. PRESET is held high, the rail is set
where stage 1 of the comparator is balanced, and the input-referred density is integrated up to
stage 1's -3 dB frequency.

=========  ==============  ==================  ===================  ============  ==============
corner     bandwidth       trip noise at the   comparator at the    reference     wrong decision
           (kHz)           rail (uV rms)       tap (uV rms)         (uV rms)      at 1 mV
=========  ==============  ==================  ===================  ============  ==============
tt         94              268                 61                   194           9.3e-5
ss_cold    75              239                 52                   174           1.4e-5
ff_hot     141             322                 78                   232           9.3e-4
=========  ==============  ==================  ===================  ============  ==============

The reference's flicker noise dominates, and most of it is slower than a whole search, so the
figures overstate the noise between one decision and the next. A decision 1 mV from its
boundary reads the wrong way with a chance of at most 0.093 %, and the search's final check trials
lie about 10 mV from it.

Curves
------

The plots are made by ``scripts/datasheet_plots.py`` (``make datasheet``) from the CI run's
files.

.. figure:: vref_temperature.png

   VREF against temperature at each corner (model bench's bandgap runs, extracted).

.. figure:: trip_temperature.png

   Falling trip after trim against temperature, every corner and VDDA (monitor bench,
   extracted).

.. figure:: untrimmed_histogram.png

   Untrimmed trip error at code 16, mismatch samples (model_mc, model).

.. figure:: io_trip_temperature.png

   I/O falling and rising trips with the code that each run's own trim found, against
   temperature, every corner and VDDA (monitor bench, extracted).

.. figure:: io_trim_histogram.png

   I/O trip minus 2.80 V at code 16 and at the code of the core's trim, mismatch samples
   (model_mc, model).

.. figure:: rejection.png

   VDDA rejection of VREF and of the trip, rail-referred (psrr bench, extracted).

.. figure:: startup.png

   VDDA and BOD through a 10 us VDDA ramp from zero with the rail at 1.8 V, at -40, 27 and
   125 C (ramp bench, case a, tt, extracted).

Layout
------

.. figure:: ptat_core_layout.png

   The PTAT core: the 1:8 pnp array in common centroid, R1 and the PMOS mirror (193.2 x
   36.9 um).

.. figure:: comparator_layout.png

   The comparator: R_S and R_H in one row of equal stripes, the input pair in four wells
   (ABBA), the mirror load between its bleeds, and the stage 2 and logic devices above (175.9 x
   59.9 um).

.. figure:: trim_divider_layout.png

   The trim divider: 176 equal stripes with the bottom and top units interleaved on one
   centroid, and the five switches in their own wells below their segments (179.5 x 47.7 um).

.. figure:: level_down_layout.png

   The down-shifters: five inverters on VCCD in one NMOS and one PMOS row (22.06 x 9.46 um).

.. figure:: error_amp_layout.png

   The error amplifier: the input pair, tail and bias in the lower row, the load mirror in the
   middle, the followers in four wells and the current sources in the upper row, the bias
   resistors along the top and the 8 pF compensation MIM on the right (265.9 x 86.8 um).

.. figure:: vref_string_layout.png

   The reference string: R2 as 42 of R1's stripes in two rows with end dummies, under the 9 pF
   hold MIM (69.5 x 102.3 um).

.. figure:: startup_layout.png

   The start-up: the delay MIM at the left, the NMOS and PMOS rows with one channel between them,
   the resistor band and the headroom replica below (155.5 x 40.5 um).

.. figure:: io_divider_layout.png

   The I/O divider: 181 equal stripes with the segments mirrored about the middle stripe and the
   fixed units interleaved around them, and the five PMOS switches with their up-shifters below
   (184.5 x 80.3 um).
