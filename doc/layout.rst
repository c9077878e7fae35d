Layout
======

Every one of the eight leaf blocks is drawn: the bandgap's PTAT core, error amplifier,
reference string and start-up, the three blocks of the trip path (the comparator, the trim
divider and the down-shifters) and the I/O divider. The I/O channel's comparator and
down-shifter are second instances of the drawn cells. Every block's own configuration judges it
extracted. The whole monitor's configuration extracts five of them and simulates the error
amplifier, the reference string and the start-up as their schematics, because with all eight
extracted CI took over 30 minutes (``doc/failures.rst``). Each block is one gdstk script
``layout/BLOCK.py`` with no router and no generator library, and the layers, cut rules,
contacts, resistor stripes and rings that they share sit in ``layout/kit.py``. ``make gds``
writes ``build/gds/BLOCK.gds`` for every drawn block and ``make layout-png`` draws
``doc/BLOCK_layout.png``. Every figure below names the run that made it.

Every MOS row is drawn by one routine, ``kit.mos_row``: one diffusion with its implant, gates of
given lengths between contacted regions and a strap in every region. ``kit.mos_chain`` adds a
contacted head to each gate, and the blocks add their own gate contacts where they differ (the
mirror's shared heads in the PTAT core, the dividers' gate bars, the down-shifters' gates
through both rows, the start-up's narrow tabs). The channels of metal 2 tracks that the
comparator, the error amplifier and the start-up wire their rows to are one class,
``kit.Channel``. Until commit 0887777 the PTAT core, the comparator and the dividers each drew
their rows their own way, and three blocks had their own channel class. Moving them onto the
kit's left the GDS of all eight blocks identical: an XOR in KLayout of the merged shapes of every
layer, and a comparison of the labels, before and after, found no difference.

==============  ================  ==========  ======================================
Block           Size (um)         Area (um2)  Matching
==============  ================  ==========  ======================================
ptat_core       193.2 x 36.9      7118        5 x 5 pnp common centroid, R1 with
                                              dummies, mirror in two mirrored rows
comparator      177.4 x 60.7      10760       input pair ABBA in four wells, R_S and
                                              R_H one row of w 1 um stripes
trim_divider    179.5 x 47.7      8557        174 equal stripes, bottom and top
                                              interleaved, one centroid at code 31
level_down      22.06 x 9.46      209         none
io_divider      184.5 x 80.3      14815       181 equal stripes, segments mirrored
                                              about one stripe, top and bottom on
                                              one centroid at every code
error_amp       265.9 x 86.8      23069       pair, load and followers each ABBA or
                                              common centroid with dummies
vref_string     69.5 x 102.3      7103        R2 as 42 of R1's stripes in two rows
                                              with end dummies
startup         155.5 x 40.5      6302        none
==============  ================  ==========  ======================================

PTAT core
---------

The PTAT core (``spice/ptat_core.sp``) is drawn by ``layout/ptat_core.py``, a gdstk script with
no router and no generator library. ``make gds`` writes ``build/gds/ptat_core.gds`` (top cell
``ptat_core``) and ``make layout-png`` draws ``doc/ptat_core_layout.png`` with KLayout. The pnp
units are the kit's fixed cell ``sky130_fd_pr__rf_pnp_05v5_W3p40L3p40``, referenced from
``libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds``. The resistors and the 5 V PMOS are drawn from the
kit's layer rules.

.. image:: ptat_core_layout.png

Floorplan
~~~~~~~~~

The core is a strip of 193.2 x 36.9 um (7118 um2), inside one p+ guard ring at VSS. From left to
right:

- the mirror (M1 to M3 and their dummies), two rows of 15 um gates in one 5 V n-well at VDDA,
  with its own n-tap ring (132.1 x 33.4 um of n-well);
- R1, four res_high_po units and two dummies (13.9 x 14.8 um);
- the VA strap and the VE2 bus on metal 3;
- the 5 x 5 pnp array (33.5 x 33.5 um), whose bottom row of collector rings merges with the guard
  ring;
- the VQ3 bus on metal 3.

The mirror's 15 um gates set the length of the strip. A first drawing with the mirror above the
array left a third of its 9591 um2 empty (``signoff run --only drc,lvs`` on commit 95ab5aa), so
the mirror now sits beside the array.

pnp array
~~~~~~~~~

Q1 is the centre unit. Q2 (A) and Q3 (B) have eight units each, placed point-symmetric about Q1,
and the eight dummies (D) take the corners and the mid-edges::

    D A D B D
    B A A B A
    D B 1 B D
    A B A A B
    D B D A D

Both Q2 and Q3 have their centroid on Q1, so a linear gradient cancels, and they have the same
sum of squared distances from it (26 pitches squared), so a radial gradient affects them alike.

Base and collector of every unit are at VSS. We join the collector p-tap rings of neighbouring
units into one grid (the 0.26 um between two cells' rings would break the 0.27 um tap spacing
rule) and cover the base and collector rings with one li sheet. The dummies have their emitter
pad tied to that sheet through a metal 1 plate, so each dummy has all three terminals on VSS.

Emitter wiring
~~~~~~~~~~~~~~

Each unit's emitter pad carries a via field up to one of two metal 2 tracks that run over its row
(lower track VA or VE2, upper track VQ3). The VE2 tracks end on a metal 3 bus left of the array,
the VQ3 tracks on a metal 3 bus on its right. Q1's track leaves row 2 to the left and lands on
the VA strap.

A resistance in one emitter moves the trip by about 7 mV per 100 Ohm, so Q1's lead and Q2's
common lead are drawn alike, with one wide track leaving the array on the left for each:

- Q1: 27 vias, 7.4 squares of 1.2 um track inside the array, 4.0 squares of 2.95 um track outside
  it, 21 vias to the strap. We estimate about 1.8 Ohm.
- Q2: eight units in parallel on four tracks and the VE2 bus, then 6 squares of 1.2 um track and
  12 vias to R1's last unit. We estimate about 1.5 Ohm.

The estimates use the kit's typical sheet and via resistances (metal 2 0.125 Ohm/sq). The
difference of about 0.3 Ohm is about 0.02 mV at the rail. Note that signoff extracts capacitance
only, so these resistances are not in the simulated netlist.

R1
~~

R1 is four res_high_po units in series, each w 1.41 um and l 10.6 um, with one dummy at each end::

    D a b c d D

The units are vertical at a 2.5 um pitch, with 2.16 um contact heads and two 0.19 x 2.0 um
contact slots per head. The poly resistor marker is drawn 10.6 um long, which Magic extracts as
l = 10.6 (``sky130_fd_pr__res_high_po_1p41``, the same model as the schematic's w = 1.41 unit).
The series links alternate between the bottom and the top heads. VB lands on unit a's top head,
and unit d's top head sits on row 1's VE2 track, which carries VE2 on to the array. Both dummies
have their heads on one metal 1 strip that runs down to the guard ring.

Mirror
~~~~~~

M1 (A, VA), M2 (B, VB) and M3 (C, VR) are four fingers of W 5 um and L 15 um each, in pairs that
share a drain. The two rows mirror each other, so that each device has its centroid at the
centre of the block in both directions::

    D | A A | B B | C C | D
    D | C C | B B | A A | D

The end dummies (D) have gate, source and drain at VDDA, tied in li to the outer source strip.
The gate contacts of both rows face the middle, where one metal 1 plate joins them as VBP. Each
row has its source and drain straps on metal 1 running outward to four metal 2 buses (VDDA, VA,
VB, VR). Metal 3 straps join the two rows' VB and VR buses inside the block. The VA buses run out
to the VA strap, which also joins them. The VDDA buses land on the n-tap ring at both ends.

The n-well and its thick-oxide marker enclose the n-tap ring by 0.4 um, and the well is 1.0 um
from the guard ring and 2.0 um from R1's implant.

Ports
~~~~~

Every port is labelled on metal in the top cell.

========  =======  =========================================
Port      Layer    Where
========  =======  =========================================
VDDA      metal 1  n-tap ring of the mirror
VSS       metal 1  guard ring
VBP       metal 1  gate plate between the mirror rows
VA        metal 3  VA strap, left of the array
VB        metal 3  strap onto R1's top head
VR        metal 3  strap joining the two VR buses
VQ3       metal 3  bus right of the array
========  =======  =========================================

Verification
~~~~~~~~~~~~

All figures below come from one run of ``signoff run signoff/ptat_core.toml -j 2`` on commit
99d574f, which ended in ``SIGNOFF PASS ptat_core``.

=====================================================  ==========================================
Check                                                  Result
=====================================================  ==========================================
DRC, KLayout deck (``sky130A_mr.drc``, one thread)     0 errors
DRC, Magic ``drc(full)``                               0 errors
LVS, Magic extraction and netgen                       24 devices and 7 ports match
Extracted wiring capacitance                           776 fF (657 fF on VDDA, 609 fF on VSS)
Planted fault ``fault_q2_emitter_open``                caught by lvs
=====================================================  ==========================================

The 24 devices are the core's 3 PMOS (four fingers each, merged), 4 resistors and 17 pnp units. The shorted dummies (4 PMOS fingers, 2 resistors and 8 pnp units) are dropped by the
comparison, so the schematic needs no dummy instances.

``ref_sag_drawn`` is the VREF change as VDDA sags from 3.3 V to 2.7 V, simulated on the whole
monitor with the extracted core (capacitance only) and the other blocks as schematics. The limit
is -1 % to 1 %. The schematic columns come from ``signoff sim signoff/ptat_core.toml sag
--corner CORNER --schematic`` on the same commit.

=========  ============  ============  ===========  ===========
Corner     VREF drawn    VREF schem.   Sag drawn    Sag schem.
=========  ============  ============  ===========  ===========
tt         1.23739 V     1.23734 V     0.0078 %     0.0080 %
ss_cold    1.23252 V     1.23247 V     0.0132 %     0.0139 %
ff_hot     1.23613 V     1.23607 V     0.0013 %     0.0014 %
=========  ============  ============  ===========  ===========

In the CI run of commit 01336c2, with the circuit around the core changed since, ``ref_sag_drawn``
reads 0.0198 %, 0.0197 % and 0.0245 % at tt, ss_cold and ff_hot.

VREF (taken at 3.3 V) rises by 0.05 to 0.06 mV with the drawn core. This comes from the mirror's
fingers, not from the extracted capacitance. We ran ``signoff sim ... --schematic`` on a scratch
copy of the schematic (under ``build/``) in which each mirror output is four W 5 um instances
with the drawn junction areas, and it gives the drawn figures above to the last printed digit at
all three corners. The kit's model does not treat four W 5 um fingers exactly as one W 20 um
device. At the rail the difference is under 0.1 mV of trip, against a budget of 30 mV, and LVS
accepts the fingers as one W 20 um device because their widths add up exactly.

The planted fault ``tests/faults/fault_q2_emitter_open.patch`` leaves the via field of the Q2
unit in row 0, column 1 out. ``signoff run`` rebuilds the GDS with ``make gds`` in a copy of the
project, and LVS then finds a fourth pnp class (a unit whose emitter is a net of its own), so the
fault is caught.

Comparator
----------

The comparator (``spice/comparator.sp``) is drawn by ``layout/comparator.py``, a gdstk script on
``layout/kit.py`` with no router and no generator library. ``make gds`` writes
``build/gds/comparator.gds`` (top cell ``comparator``) and ``make layout-png`` draws
``doc/comparator_layout.png``. Every device is a 5 V device drawn from the kit's layer rules, with
the thick-oxide marker over both transistor rows.

.. image:: comparator_layout.png

Floorplan
~~~~~~~~~

The block is 177.4 x 60.7 um (10760 um2) inside one p+ guard ring at VSS. It has three rows, each
with a channel of metal 2 tracks above it:

- the resistor row at the bottom, 116 res_high_po stripes of w 1 um at a 1.5 um pitch
  (173.5 x 19 um), with R_S at its left end and R_H filling the rest;
- channel 1 (T, S1, S2, X), so the tail and source nodes never enter the busy channel;
- the middle row: XMPT in its own n-well at VDDA, the input pair, the mirror load between its two
  bleeds, and XM3 in its own n-well at X above the end of R_H;
- channel 2, with the tracks of the middle row's nets below those of the upper row's nets, and
  track 7 left empty between BB and G;
- the upper row with its gate heads facing down: one n-well at VDDA for the bias copies, XMP2
  and the logic PMOS, then the stage 2 and logic NMOS.

Gate heads face the channel they feed. Every source and drain has a metal 1 strap that runs
straight to its track and drops one via. The script refuses a drawing in which two straps of
different nets would touch, so each track order in the script is one that was checked this way.
The NMOS of the upper row reach VSS through their own tap and a metal 1 plate up to the guard
ring, which keeps VSS straps out of channel 2.

The VDDA wells run on under the gate heads, and XMPT's well runs through channel 2 up to the
upper VDDA well, so the heads, straps and track of VBP lie over VDDA and not over the substrate.
Above the error amplifier's crossover VBP follows VDDA through the 8 pF compensation MIM against
its ground-referred load, and a first drawing with 23 fF from VBP to VSS cost VREF 1.5 dB of
supply rejection (``doc/failures.rst``). VBP now has 5.8 fF to VSS and 33.5 fF to VDDA.

Input pair
~~~~~~~~~~

XM1 (A, gate VTAP) and XM2 (B, gate VREF) are each two halves of W 20 um, and each half is two
fingers of W 10 um and L 4 um that share the drain. The halves are placed ABBA along x::

    | S A D A S |  | S B D B S |  | S B D B S |  | S A D A S |
       XM1 half       XM2 half       XM2 half       XM1 half
       well S1        well S2        well S2        well S1

Each half has its own n-well (2.0 um apart) with an n-tap strip below the diffusion, and the two
source straps land on that tap, so each well sits at its own half's source as in the schematic.
LVS merges the four fingers of each device into W 40 um.

Resistors
~~~~~~~~~

All stripes are vertical, w 1 um, with the kit's 2.16 um contact heads. R_S is two series
stripes of l 14.8 um for each of XRS1 (A) and XRS2 (B), in an A B B A group at the row's left
end with two dummies on its left and one on its right::

    D D A B B A D h h h ... h D
                  |<-108 h->|

The B stripes are joined at their bottom heads in metal 1, and the A stripes in metal 2 over
them. T lands on the top heads of the inner A and B stripes, S1 and S2 on the other two. The
108 R_H stripes (h) are XRH1 to XRH4 in order, 27 stripes of l 14.715 um each (397.3 um), joined
in series alternately at the bottom and top heads. S2 lands on the first top head and X on the
last. R_S and R_H are not interleaved: R_H is one solid block to the right of R_S, so a gradient
along the row moves the hysteresis ratio. We accept that, since the hysteresis row's window is
20 mV wide. R_S and R_H stripes differ in length by
0.6 %, and the schematic writes each resistor as its drawn stripes (``comparator_rh27`` holds 27
of R_H's), so the heads count alike in the schematic and the layout. The four dummies have both
heads on one metal 1 strip down to the guard ring.

Mirror load and bleeds
~~~~~~~~~~~~~~~~~~~~~~

XMN2 and XMN1 (W 2 um, L 8 um) share their source in one diffusion, and the two start-up bleeds
(W 0.42 um, L 20 um) sit at either end against the drain that each one sinks::

    XMNB2 | XMN2 XMN1 | XMNB3
       O1 | O1  S  D1 | D1

Ports
~~~~~

Every port is labelled on metal in the top cell.

========  =======  ===============================
Port      Layer    Where
========  =======  ===============================
VDDA      metal 2  channel 2 track
VSS       metal 1  guard ring
VBP       metal 2  channel 2 track
VTAP      metal 2  channel 2 track
VREF      metal 2  channel 2 track
PRESET    metal 2  channel 2 track
READY     metal 2  channel 2 track
GOOD_A    metal 2  channel 2 track
========  =======  ===============================

Verification
~~~~~~~~~~~~

The checks and the capacitances below come from ``signoff run signoff/comparator.toml`` in the
CI run of commit 01336c2, which ended in ``SIGNOFF PASS comparator``, before the second left
dummy, the empty track 7 and the stripe-level schematic (the last section). The delay table
comes from the same run.

=================================================  ==============================================
Check                                              Result
=================================================  ==============================================
DRC, KLayout deck                                  0 errors
DRC, Magic ``drc(full)``                           0 errors
LVS, Magic extraction and netgen                   35 devices and 8 ports match
Extracted wiring capacitance                       663 fF
=================================================  ==============================================

The extracted capacitance of each signal node, to ground and to every other net, is:

=======  ========
Net      C (fF)
=======  ========
O1       27.3
O2       15.7
T        9.4
D1       27.6
VBP      43.5
VTAP     18.9
VREF     18.0
S1       53.5
S2       51.1
=======  ========

``trip_delay_drawn`` is the trip delay for a rail step from 30 mV above the trip to 20 mV below
it, simulated on the whole monitor with the extracted comparator (capacitance only) and the other
blocks as schematics. The limit is 1 us. The schematic column comes from ``signoff sim
signoff/comparator.toml delay --corner CORNER --schematic``, in which the comparator no longer
carries wire loads.

=========  =======  ============  ===============
Corner     Temp.    Drawn (us)    Schematic (us)
=========  =======  ============  ===============
tt         -40 C    0.398         0.273
tt         27 C     0.392         0.270
tt         125 C    0.385         0.265
ss_cold    -40 C    0.477         0.324
ss_cold    27 C     0.471         0.322
ss_cold    125 C    0.465         0.320
ff_hot     -40 C    0.327         0.225
ff_hot     27 C     0.321         0.220
ff_hot     125 C    0.313         0.215
=========  =======  ============  ===============

The drawn block is about 46 % slower at every corner. O1 carries 27 fF of wiring against the 5 fF
that the schematic once estimated, and D1 carries 28 fF. Both come from channel 2 tracks that run
from the pair to the mirror and the bleeds (60 um for O1, 90 um for D1) and their straps. We have
not separated the two nodes' shares. The worst figure, 0.477 us at ss_cold and -40 C, still leaves
about half of the limit.

Each R_H unit was 27 stripes in the layout and one device in the schematic. The kit's
res_high_po model adds one head resistance (about 300 Ohm) and 0.247 um of length for each
device, so the extracted R_H is about 7.6 % and R_S about 3.8 % above a one-device schematic at
tt, and the ratio R_S / R_H about 3.5 % below it (from the model's equations). The drawn ratio
equals the ratio of the drawn lengths, 29.6 / 1589.2, within 0.05 %.

Second dummy, track 7 and the stripe-level schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three changes followed the review of the drawn trip path:

- R_S had one dummy on its left, at the row's end, and now has two, so that both A stripes see
  the same neighbours' neighbours as the B stripes. The row grows by one pitch.
- G swings the whole of VDDA at each hysteresis change and ran 93 um beside BB, the bleeds'
  high-impedance gate, on the next track. Track 7 is now empty, and G and the tracks above it
  moved up one pitch. The extracted C(G, BB) fell from 7.78 fF (CI run of 79c44ae) to 3.55 fF
  (``signoff run signoff/comparator.toml --only drc,lvs,pex`` on the working tree before
  0887777); the rest is where G's straps cross BB's track.
- ``spice/comparator.sp`` writes R_S as its four drawn stripes and R_H as 108, in four
  ``comparator_rh27`` subcircuits, as the trim divider writes its units. LVS now compares 141
  devices.

The hysteresis at tt, 27 C, VDDA 3.3 V (``monitor``, and the model bench's comparator run, both
bisections of about 0.3 mV rail-referred resolution) before (commit 85f95b5 for the schematic,
the CI run of 79c44ae for the extracted layout) and after (working tree of 0887777):

==================================  ==========  ==========  ==========  ==========
run                                 schematic   schematic   extracted   extracted
                                    before      after       before      after
==================================  ==========  ==========  ==========  ==========
``monitor``                         29.74 mV    28.86 mV    29.74 mV    29.74 mV
``model``, comparator run           29.40 mV    29.40 mV    29.71 mV    29.71 mV
``model``, I/O comparator run       51.71 mV    50.65 mV    51.18 mV    51.18 mV
==================================  ==========  ==========  ==========  ==========

The stripe-level schematic lowers the schematic's hysteresis by up to 1.06 mV, close to the
3.5 % of the estimate, while the extracted figures, which always had the stripes, do not move.
The two schematic runs of the core comparator disagree (-0.88 and 0.00 mV), and the schematic
and extracted columns do not agree after the change either, although both now hold the same
resistors. We have not found the cause. It is below 1 mV against the row's 20-40 mV window.
With the comparator re-drawn and re-extracted, ``trip_delay_drawn`` reads 0.471 us at its worst
(ss_cold, -40 C, ``signoff run signoff/comparator.toml`` on the same tree).

Trim divider
------------

The trim divider (``spice/trim_divider.sp``) is drawn by ``layout/trim_divider.py``, a gdstk script
on ``layout/kit.py`` with no router and no generator. ``make gds`` writes
``build/gds/trim_divider.gds`` (top cell ``trim_divider``) and ``make layout-png`` draws
``doc/trim_divider_layout.png``.

.. image:: trim_divider_layout.png

Floorplan
~~~~~~~~~

The block is 179.5 x 47.7 um (8557 um2) inside one p+ guard ring at VSS. It contains:

- one row of 176 res_high_po stripes (w 0.69 um, l 19 um) at a 1.0 um pitch, 176 x 23.2 um,
  holding the 174 units and one dummy at each end;
- the metal 1 jumpers of the bottom string, above the row;
- three metal 2 tracks for the switch nodes s1 to s5, below the row;
- the five switches m0 to m4 in a row under the left part of the array, m0 to m3 under the first
  three runs (segments 0 to 3 and the bottom runs on either side), m4 under segment 4.

The right half of the switch row (about 90 x 17 um) is empty. The switches stay beside their
segments, and the segments sit in the left half of the row so that the array keeps one row and the
top and bottom strings keep a common centroid.

Matching pattern
~~~~~~~~~~~~~~~~

Every unit is the same stripe in the same orientation, including the two stripes in parallel
that make the half unit. The bottom units (B, VTAP to VSS) and top units (T, VCCD to VTAP) are
interleaved in seven runs::

    stripe   -1   0-22   23-37   38-67   68-83   84-119   120-142   143-173   174
    run       D    B      T       B       T       B        T         B         D
    stripes        23     15      30      16      36       23        31

The first T run holds segments 0 to 3 (1 + 2 + 4 + 8 units), the second segment 4 (16 units) and
the third the 21 fixed units followed by the half unit (stripes 141 and 142). The run lengths put
the centroid of the 54 T stripes and that of the 120 B stripes both on stripe 86.5, the middle of
the row. Only the top stripes whose switch is open conduct, so the centroids coincide at code 31
alone, where every switch is open, and a linear gradient along the row cancels in B / (B + T)
only there. At other codes the closed segments move the conducting top's centroid off the
bottom's, since all the segments lie left of the middle. Every stripe spans the same
height, so a gradient across the row changes every unit alike. Finer interleaving would need
another jumper over the array for every extra run, and each segment must stay whole beside its
switch.

Neighbouring stripes of a run are joined head to head on metal 1, alternately at the lower and
upper heads. The top string enters at the upper head of stripe 23, so that every segment node (s1
to s5) comes out at a lower head, next to the switches. Only VCCD is at the top, and it comes down
to m0 on a metal 3 strap. The strap leaves stripe 23's upper head upwards and runs round the
array's left end, between the jumpers and the guard ring and then down over the ring's left side,
so that no stripe but the dummies has metal over its body. The bottom string starts at VTAP, beside the
half unit, walks the B runs from right to left, hops over each T run on a metal 1 jumper above the
array, and ends at stripe 0, whose lower head is tied to the left dummy and the guard ring. Both
dummies have their heads on one metal 1 strip that runs to the ring's side.

VTAP is only the metal 1 link of the lower heads of stripes 141 to 143, so its wiring is about
3 um long.

Switches
~~~~~~~~

Each switch (pfet_g5v0d10v5, W 60 um, L 0.5 um) is six fingers of W 10 um in one row, in its own
5 V n-well with its own n-tap ring tied to the source. The wells are 2.0 um apart. The sources are
joined on one metal 2 bar that lands on both sides of the ring, and the drains on a second bar
above it. The gates share a poly bar below the diffusion, and TRIMk leaves it on metal 2 to the
lower edge of the block. A metal 2 riser over the ring's left side (source) and one from the drain
bar each end on a metal 1 pin, which climbs to the node's track. The tracks run on metal 2 and
every vertical on metal 1, so the five nodes cross without a third layer.

The series wiring of each switch, from the lower head of its segment's top node to that of its
bottom node, is 8 to 12 Ohm (m1 7.5, m4 7.9, m2 9.7, m0 9.8, m3 12.2 Ohm), estimated from the kit's
typical sheet and via resistances. This is under 3.5 % of the 0.36 kOhm on-resistance and about
0.1 % of a unit (9.47 kOhm), so it moves a trim step by about 0.01 mV. Signoff extracts
capacitance only, so these resistances are not in the simulated netlist.

Ports
~~~~~

Every port is labelled on metal in the top cell.

=============  =======  ====================================================
Port           Layer    Where
=============  =======  ====================================================
VCCD           metal 3  strap from the upper head of stripe 23 round the left end
VSS            metal 1  guard ring
TRIM0-TRIM4    metal 2  gate leads at the lower edge, under m0 to m4
VTAP           metal 1  link of the lower heads of stripes 141 to 143
=============  =======  ====================================================

Verification
~~~~~~~~~~~~

All figures below come from ``signoff run signoff/trim_divider.toml`` in the CI run of commit
01336c2, which ended in ``SIGNOFF PASS trim_divider``, except the schematic columns and the
hand runs named below.

=====================================================  ==========================================
Check                                                  Result
=====================================================  ==========================================
DRC, KLayout deck (``sky130A_mr.drc``, one thread)     0 errors
DRC, Magic ``drc(full)``                               0 errors
LVS, Magic extraction and netgen                       179 devices and 8 ports match
Extracted wiring capacitance                           388 fF (222 fF on VSS, 44 fF on VCCD)
=====================================================  ==========================================

The 179 devices are the 174 units and the 5 switches (six fingers each). The comparison merges
the series units and the fingers into 21 devices on each side, and drops the two shorted dummies.
With the VCCD strap routed round the array's end (working tree before 0887777, ``signoff run
signoff/trim_divider.toml``, SIGNOFF PASS), DRC and LVS are unchanged, the wiring is 391 fF and
``trip_delay_drawn`` reads 0.339 us at its worst. The schematic's switches now carry the junction
areas of the six drawn fingers (four source and three drain regions of 0.9 x 10 um) instead of
those of one W 60 um device.

The extracted capacitance of the nets that matter:

========  ============  ================================================================
Net       Total         Note
========  ============  ================================================================
VTAP      1.6 fF        0.7 fF to VSS, the rest to the neighbouring heads
s1 to s4  53 to 56 fF   about 25 fF each to VSS, mostly the junction of the switch's n-well
s5        18 fF         m4's drain and the jumper from segment 4 to the fixed units
========  ============  ================================================================

Each of the 165 inner nodes of the strings adds a median of 1.3 fF (two heads and their link),
and the three jumpers of the bottom string add 4.5 to 9.6 fF each.

``trip_delay_drawn`` is the trip delay for a rail step from 30 mV above the trip to 20 mV below
it, simulated on the whole monitor with the extracted divider (capacitance only) and the other
blocks as schematics. The limit is 1 us. The schematic columns come from ``signoff sim
signoff/trim_divider.toml delay --corner CORNER --schematic --at temp=-40,27,125``.

=========  ==========  ============  ============
Corner     Temp.       Drawn         Schematic
=========  ==========  ============  ============
tt         -40 C       0.2874 us     0.2731 us
tt         27 C        0.2842 us     0.2696 us
tt         125 C       0.2809 us     0.2655 us
ss_cold    -40 C       0.3401 us     0.3242 us
ss_cold    27 C        0.3384 us     0.3219 us
ss_cold    125 C       0.3371 us     0.3202 us
ff_hot     -40 C       0.2367 us     0.2249 us
ff_hot     27 C        0.2330 us     0.2205 us
ff_hot     125 C       0.2286 us     0.2149 us
=========  ==========  ============  ============

The drawn divider is 12 to 17 ns slower. We ran the tt, 27 C deck by hand on copies of the
extracted netlist (under ``build/``). With every extracted capacitor removed it gives the
schematic's 0.2696 us, with the inner nodes' capacitors removed 0.2720 us, and with those of s1
to s4 removed it is unchanged at 0.2842 us. The delay comes from the head capacitance spread
along the strings, not from VTAP or the switch wells.

The divider bench (``benches/divider.sp``) runs only in ``signoff/khatrip.toml``, which now
simulates the extracted divider. In the CI run of commit 01336c2 it gives the trip at code 16 as
1.6248, 1.6247 and 1.6249 V at tt, ss_cold and ff_hot (1.62479 V on the schematic at tt), a span of
317.9-318.1 mV and steps of 9.98-11.24 mV. A scratch copy run before that, with the extracted
netlist in place of the schematic, showed where the small differences come from. The switches' on-resistance rises by 2 to 3 Ohm (285 to 363
Ohm at the 1.62 V rail), because the model treats six W 10 um fingers slightly differently from
one W 60 um device. The span and the steps (10.01 to 11.15 mV) match the schematic's to 0.02 mV.

Down-shifters
-------------

The down-shifters (``spice/level_down.sp``) are drawn by ``layout/level_down.py`` with the
helpers of ``layout/kit.py``. ``make gds`` writes ``build/gds/level_down.gds`` (top cell
``level_down``). The block is five inverters of 5 V devices on VCCD, and nothing in it is
matched.

.. image:: level_down_layout.png

Floorplan
~~~~~~~~~

The block is 22.06 x 9.46 um (209 um2), its p+ guard ring at VSS and the thick-oxide marker
round it included. From bottom to top:

- the NMOS row, 12 fingers of W 1 um on one diffusion, with every source strapped down to the
  guard ring on metal 1;
- a 1.6 um gap holding the gate contacts and two metal 2 tracks;
- the PMOS row, 12 fingers of W 2 um on one diffusion;
- the n-tap strip at VCCD, which every PMOS source is strapped up to.

All 24 gates are L 0.5 um poly stripes that run through both rows, so each PMOS finger sits
above its NMOS finger. The n-well encloses the PMOS row and the n-tap by 0.4 um. The
thick-oxide marker covers the whole block, guard ring included, because the NMOS row needs it too
and a tap must not straddle its edge. It reaches 0.18 um past the ring's outer edge, the kit's
least enclosure of a diffusion or tap by that marker (hvdifftap.22 in the kit's full KLayout deck).

Finger order
~~~~~~~~~~~~

The inverters are placed in the order A, B, C, E, D, so that each stage sits beside the one it
drives and neighbouring inverters share a source region. Both rows carry the same pattern of
regions (top line, S is VCCD above and VSS below) and gates (bottom line)::

    NA  S  NB  S  BOD  S  BOD  S  RDY  S  RDY  S  RA
      A   B  B   C   C   C   C   E   E   E   E   D

A and D are one finger, B two, C and E four. The PMOS of a stage therefore has twice the width
of its NMOS, as in the schematic.

Wiring
~~~~~~

Each gate has one licon in the gap, lifted to a vertical metal 1 bar that spans both tracks, and
each drain region has one metal 1 strap from the NMOS diffusion to the PMOS diffusion. A net is a
metal 2 segment on one track with one via on each of its bars and straps:

=====  ===============================
Track  Nets, left to right
=====  ===============================
low    GOOD_A, NB, RA
high   NA, BOD, RDY, READY
=====  ===============================

Ports
~~~~~

Every port is labelled on metal in the top cell.

========  =======  ===================================================
Port      Layer    Where
========  =======  ===================================================
VCCD      metal 1  n-tap strip above the PMOS row
VSS       metal 1  guard ring
GOOD_A    metal 2  low track, out to the left edge of the guard ring
READY     metal 2  high track, out to the right edge of the guard ring
BOD       metal 2  high track over C's drains
RDY       metal 2  high track over E's drains
========  =======  ===================================================

Verification
~~~~~~~~~~~~

The checks below come from ``signoff run signoff/level_down.toml --only drc,lvs,pex`` on the
layout as drawn now, except the kit's full deck, which CI does not run: it was run by hand with
KLayout in batch mode on ``build/gds/level_down.gds``, from a copy of ``sky130A.lydrc`` whose
only change sets its FEOL switch on, so that the front-end rules run as well.

=====================================================  ==========================================
Check                                                  Result
=====================================================  ==========================================
DRC, KLayout deck (``sky130A_mr.drc``)                 0 errors
DRC, Magic ``drc(full)``                               0 errors
DRC, kit's full deck ``sky130A.lydrc``, FEOL on        0 errors, outside CI
LVS, Magic extraction and netgen                       10 devices and 6 ports match
Extracted wiring capacitance                           26.2 fF
=====================================================  ==========================================

The 24 fingers are merged into the schematic's 10 devices. Of the wiring capacitance, 9.4 fF lies
between VCCD and VSS. The largest internal nets are NB (5.1 fF) and RA (5.0 fF), which carry the
gates of the output stages. BOD and RDY each add 2.6 fF to the 10 fF standard-cell load that the
benches assume.

``ramp_hold_drawn`` counts false releases of BOD through a 10 us VDDA ramp, simulated on the
whole monitor with the extracted block (capacitance only) and the other blocks as schematics. The
limit is 0. The false releases and the drawn settling times come from ``signoff run
signoff/level_down.toml`` in the CI run of commit 65aedd8, which ended in ``SIGNOFF PASS
level_down``; the schematic's settling times of BOD after the ramp's end come from ``signoff sim
signoff/level_down.toml ramp --schematic`` on the same circuits.

=========  ======  ===============  ==============  ===============
Corner     Temp.   False releases   Settle, drawn   Settle, schem.
=========  ======  ===============  ==============  ===============
tt         -40 C   0                8.856 us        8.855 us
tt         27 C    0                8.881 us        8.881 us
tt         125 C   0                8.627 us        8.627 us
ss_cold    -40 C   0                10.871 us       10.870 us
ss_cold    27 C    0                11.133 us       11.133 us
ss_cold    125 C   0                10.892 us       10.892 us
ff_hot     -40 C   0                6.626 us        6.625 us
ff_hot     27 C    0                6.548 us        6.547 us
ff_hot     125 C   0                6.336 us        6.334 us
=========  ======  ===============  ==============  ===============

The drawn block moves the settling time by 2 ns at most, because the ramp's timing is set by the
bandgap and the comparator, not by the down-shifters.

I/O divider
-----------

The I/O divider (``spice/io_divider.sp``) is drawn by ``layout/io_divider.py``, a gdstk script on
``layout/kit.py`` with no router and no generator. ``make gds`` writes ``build/gds/io_divider.gds``
(top cell ``io_divider``) and ``make layout-png`` draws ``doc/io_divider_layout.png``.

.. image:: io_divider_layout.png

Floorplan
~~~~~~~~~

The block is 184.5 x 80.3 um (14815 um2) inside one p+ guard ring at VSS. From top to bottom it
contains:

- two metal 2 tracks for the jumps that leave a stripe at its upper head;
- one row of 181 res_high_po stripes (w 0.69 um, l 28 um) at a 1.0 um pitch, 180.7 x 32.2 um,
  holding the 179 units and one dummy at each end;
- nine metal 2 tracks for the lower jumps and the switch nodes s1 to s5;
- the five switches in a row under the trim segments;
- the five up-shifters, one column under each switch.

The switches and shifters take 48.6 um of the width under the middle of the array, where the
segments are. The space on either side of them (about 66 x 35 um each) is empty but for the
shifters' VSS rail. The array's length sets the width of the block.

Matching pattern
~~~~~~~~~~~~~~~~

Every unit is the same stripe in the same orientation, including the stripes of the groups in
parallel (the two thirds of R_FIXED and the half of R_BOT). Segment 0 is stripe 89, in the middle
of the row, and every other segment is split into two equal halves mirrored about it::

    stripe    74-81  82-85  86-87  88  89  90  91-92  93-96  97-104
    segment     4      3      2     1   0   1    2      3      4

Each segment therefore has its centroid on stripe 89 whether its switch is open or closed. The
fixed top units (T, 71 2/3 units in 77 stripes) and the bottom units (B, 69 1/2 units in 71
stripes) lie in three runs on each side of the segments::

    stripe  -1   0-20  21-58  59-73  74-104    105-126  127-159  160-178  179
    run      D    T     B      T     segments   T        B        T        D
    stripes       21    38     15    31         22       33       19

The two groups of three (stripes 105 to 110) end the right inner T run, and the half (stripes 21
and 22) ends the left B run. In a gradient, a stripe that is one of n in parallel moves its string
by 1/n^2 of what a series stripe does, so we weight the centroids that way. The weighted centroid
of the fixed T units lies 0.005 pitch and that of B 0.032 pitch right of stripe 89. The segments
add nothing to the offset, so the centroids of the conducting top units and of B are within 0.03
pitch (0.03 um) of each other at all 32 codes, and a linear gradient along the row cancels in the
ratio at every code. Every stripe spans the same height, so a gradient across the row changes all
units alike.

A gradient that is quadratic about the middle of the row cancels only near code 31. The RMS
distance of B from stripe 89 is 52.3 pitches, and that of the conducting top units falls from
62.1 at code 0 to 56.4 at code 16 and 52.1 at code 31. These figures are computed from the stripe
lists in ``layout/io_divider.py``.

Wiring
~~~~~~

The script holds the whole string, from VDDIO to VSS, as one list. Neighbouring entries are
joined head to head on metal 1 at the end where the previous one leaves. An entry that is not a
neighbour is reached by a jump on a metal 2 track, above or below the array as that end lies,
with a metal 1 riser from each head. Four jumps lie above the array (segment 1's over stripe 89,
two of R_FIXED and VTAP's over the right inner T run). Five lie below it (those of segments 2, 3
and 4, one of R_FIXED across the whole row and one of R_BOT). The switch nodes s1 to s5 leave the
lower heads of stripes 88, 90, 85, 96 and 73 on risers to their own tracks, below the jumps. Every
vertical is metal 1 and every track metal 2, and the script refuses a drawing in which two risers
of different nets would touch.

VDDIO enters at the upper head of stripe 89 and comes down on a metal 3 strap over the array to
m0's source and on to the shifters' VDDIO rail. Stripe 89 (segment 0, one unit) is the only unit
under metal, so any shift that the strap causes acts on the smallest step alone. VTAP is the link of the upper heads of stripes 105
to 107 and its jump to stripe 127 (23 um of track). The bottom string ends at the upper heads of
stripes 21 and 22, which a metal 1 strap joins to the top of the guard ring. Both dummies have
their heads on one metal 1 strip that runs to the ring's side.

The longest node track (s4, 42 um of 0.5 um metal 2) is 84 squares, about 10 Ohm at the kit's
typical 0.125 Ohm/sq, and each path through a switch adds a few vias and short risers to its
tracks. That is under 0.1 % of a unit (13.7 kOhm). We estimate that 10 Ohm in series with a closed
switch moves the I/O trip by about 0.01 mV. Signoff extracts capacitance only, so these
resistances are not in the simulated netlist.

Switches
~~~~~~~~

Each switch (pfet_g5v0d10v5, W 20 um, L 0.5 um) is two fingers of W 10 um on either side of one
drain, in its own 5 V n-well with its own n-tap ring tied to the source. The wells are 2.0 um
apart, in the order m4, m2, m0, m1, m3 from left to right, and m0's source pin lies under the
VDDIO strap. A metal 2 bar joins both sources to the ring's sides. The source and the drain rise
on metal 2 over the ring to metal 1 pins, which climb to the node tracks, and the gate leaves on
metal 2 under the ring towards its shifter. The schematic splits each switch into its two drawn
fingers with the drawn junction areas, so both netlists carry the same devices.

Up-shifters
~~~~~~~~~~~

Each up-shifter is a column 7.0 um wide under its switch. From the bottom it holds:

- the VCCD n-tap and MPI (W 2 um), in one VCCD n-well shared by the five columns;
- MNI (W 1 um) on the same poly gate as MPI, contacted between them, where TRIMk arrives on
  metal 2 from the lower edge of the block;
- a p-tap strip at VSS and the metal 2 tracks of IN and INB;
- MN1 and MN2 (W 2 um each) sharing their source, with their gate heads facing down;
- the tracks of OUTB and OUT;
- MP1 and MP2 (W 0.42 um, L 2 um) sharing their source, gate heads down, and the VDDIO n-tap, in
  one VDDIO n-well shared by the five columns.

OUT runs straight up from MN2's drain through MP2's and ends under the switch's gate lead, where
one via joins them. The VCCD and VDDIO wells are 10.3 um apart with the NMOS rows between them,
and the VDDIO well is 2.0 um from the switches' wells. The p-tap strips reach VSS through a metal
2 rail that lands on both sides of the guard ring, and the VDDIO n-tap through a metal 2 rail
under the VDDIO strap. The thick-oxide marker covers the switches and the shifters and stays
clear of the guard ring.

Ports
~~~~~

Every port is labelled on metal in the top cell.

=============  =======  ==========================================================
Port           Layer    Where
=============  =======  ==========================================================
VDDIO          metal 3  strap from the upper head of stripe 89 to the shifters' rail
VCCD           metal 1  n-tap strip under the shifters
VSS            metal 1  guard ring
TRIM0-TRIM4    metal 2  leads at the lower edge, under the shifter columns
VTAP           metal 1  link of the upper heads of stripes 105 to 107
=============  =======  ==========================================================

Verification
~~~~~~~~~~~~

All figures below come from one run of ``signoff run signoff/io_divider.toml -j 2``, which ended
in ``SIGNOFF PASS io_divider``, except the schematic column and the planted fault's run. The CI
run of commit 79c44ae gave the same DRC, LVS, wiring (422.9 fF) and row figures.

=====================================================  ==========================================
Check                                                  Result
=====================================================  ==========================================
DRC, KLayout deck (``sky130A_mr.drc``)                 0 errors
DRC, Magic ``drc(full)``                               0 errors
LVS, Magic extraction and netgen                       219 devices and 9 ports match
Extracted wiring capacitance                           423 fF (264 fF on VSS, 51 fF on VDDIO)
=====================================================  ==========================================

The 219 devices are the 179 units, the 10 switch fingers and the 30 shifter transistors. The
comparison merges the series units and the fingers, and drops the two shorted dummies.

The extracted capacitance of the nets that matter:

========  ============  ================================================================
Net       Total         Note
========  ============  ================================================================
VTAP      5.0 fF        2.6 fF to VSS and none to VDDIO, the rest to neighbouring heads
s1 to s4  31 to 33 fF   15 to 17 fF each to VSS
s5        6.7 fF        m4's drain pin and its short riser to stripe 73
========  ============  ================================================================

The other inner nodes of the string carry a median of 1.3 fF each. The node of R_FIXED's jump
across the whole row carries 23 fF and that of R_BOT's jump 17 fF.

``io_tracking_drawn`` is the I/O trip error at codes 8 to 24 with the core divider's code applied,
from DC ratios of the core divider (schematic) and the extracted I/O divider, with the core rail of
the shifters at 1.5 and 1.95 V. The limit is -6 to 6 mV. The schematic column comes from
``signoff sim signoff/io_divider.toml tracking --corner tt,ss_cold,ff_hot --schematic``.

=========  =======  ============  ==============
Corner     Temp.    Drawn (mV)    Schematic (mV)
=========  =======  ============  ==============
tt         -40 C    -0.870        -0.870
tt         125 C    -0.329        -0.329
ss_cold    -40 C    -1.008        -1.008
ss_cold    125 C    -0.412        -0.412
ff_hot     -40 C    -0.752        -0.752
ff_hot     125 C    0.320         0.320
=========  =======  ============  ==============

The row is a DC figure, so the extracted capacitance does not enter it, and Magic extracts the
same devices with the same sizes as the schematic holds, so the two columns agree. What the drawn
run checks is that each bit reaches its own segment with the right sense through the drawn
shifters and switches. With each switch as one W 20 um device, as before the drawing, the
schematic gave -0.894 and -0.366 mV at tt (-40 and 125 C). The two W 10 um fingers move the
figure by 0.02 to 0.04 mV.

The planted fault ``tests/faults/fault_io_shift_sense.patch`` takes m2's gate from OUTB of its
shifter in both the layout and the schematic, so LVS still matches. In a scratch copy of the
project with the patch applied, ``make gds`` and ``signoff sim signoff/io_divider.toml tracking
--corner tt`` give ``io_tracking_drawn`` as 73.7 and 74.1 mV at -40 and 125 C, so the row catches
it.

Error amplifier
---------------

The error amplifier (``spice/error_amp.sp``) is drawn by ``layout/error_amp.py``, a gdstk script on
``layout/kit.py`` with no router and no generator library. ``make gds`` writes
``build/gds/error_amp.gds`` (top cell ``error_amp``) and ``make layout-png`` draws
``doc/error_amp_layout.png``. The MOS devices and resistors are drawn from the kit's layer rules,
and the MIM from its capm, via 3 and metal 4 rules.

.. image:: error_amp_layout.png

Floorplan
~~~~~~~~~

The block is 265.9 x 86.8 um (23069 um2) inside one p+ guard ring at VSS. The transistors take
the left 196 um in three rows, each with its gate heads facing a channel of metal 2 tracks. From
bottom to top:

- row 1, heads up: the input pair, the tail with its bias copy, the leg's NMOS diode and XMTC in
  its own well at NS;
- channel 1, eight track levels;
- row 2, heads down: the load mirror in one VDDA well;
- channel 2, seven track levels;
- row 3, heads down: the followers in four wells, then XMBP and the follower current sources in
  one VDDA well;
- the bias resistors, ten res_high_po stripes (w 0.69 um) running along x at a 1 um pitch, with
  XRD's two stripes (l 47.5 um) below XRB1 to XRB4 (two stripes of l 137.5 um each).

The compensation MIM (63 x 63 um of capm, 65 x 65 um of plate) stands on the right. Row 1 is
top-aligned, so every head of the row sits at one height and the straps to channel 1 are short.
KICK and FB reach the pair's gates on metal 3 risers from channel 2, and PB, NB and NS leave the
resistors' right heads on metal 3 risers beside row 3.

Magic's latch-up rules want every diffusion within 15 um of a tap. In a first drawing with one
tap strip a device, they flagged 33 diffusion regions of the W 15, 20 and 25 um devices
(``signoff run --only drc,lvs``). Those devices now carry tap columns at both ends and between
their pieces. XMTC is drawn as four single-finger pieces, since a diffusion between two L 15
gates lies more than 15 um from any tap, and it takes 73.3 um of row 1 instead of 64.5 um.

Matching
~~~~~~~~

The input pair is one diffusion in ABBA order of two-finger units, with a dummy at each end
(XMNA is A, XMNB is B, D has every terminal on T)::

    gates    D  A  A  B  B  B  B  A  A  D
    regions T  T VBP T ND  T ND  T VBP T  T

The load is one diffusion of ten L 15 gates. Each of its four devices has one finger on each
side of the VBP drain, at equal distances, so all four share one centroid. The end dummies have
every terminal on ND::

    gates    D LB2 LB1 LA1 LA2 LA2 LA1 LB1 LB2 D
    regions ND ND  LB VDDA LA VBP LA VDDA LB ND ND

The followers are two W 15 um fingers a half, A B B A along x, and each half has its own well
and n-tap at its source, with a dummy on its source at each end::

    | d A A d |  | d B B d |  | d B B d |  | d A A d |
       KICK          FB           FB          KICK

The costs are length and dummies. The load's ten L 15 gates set row 2's length (159.9 um). Each
follower half is 26.4 um long with its dummies and tap columns, against 11.8 um for its two
fingers, and the four wells keep 2 um apart. LVS drops the 12 shorted dummies, so the schematic
carries none. The tail and its copy, the leg, the current sources and XMTC are drawn plainly.

VBP over the wells
~~~~~~~~~~~~~~~~~~

VBP's heads, straps and track lie over n-wells rather than over the substrate. Channel 1 runs
over a VDDA well that joins the load's well, except above XMTC, where XMTC's well at NS runs on
up over the channel and right under VBP's landing for the MIM. Magic counts an edge's fringe up
to 8 um out, so these wells reach well past VBP's metal, and the NS well also runs down towards
the ring and up beside the load. The top plate is reached by a short metal 4 lead, because Magic
gives metal 4 over the MIM a capacitance to the substrate (2.7 fF for a via column the height of
the plate).

The first routed drawing had 15.7 fF from VBP to VSS, mostly from XMTC's gate heads over the
substrate between its well and the VDDA band. We compared three well plans on the whole monitor
(``signoff sim signoff/khatrip.toml psrr --corner ss_cold`` in scratch copies of the working
tree on 85f95b5 with error_amp extracted, the start-up and the reference string as schematics):

=========================================  ===============  ==================  ==================
Wells under VBP                            C(VBP, VSS)      psrr_ref, 125 C     psrr_trip, 125 C
=========================================  ===============  ==================  ==================
error_amp as schematic                     none             33.38 dB            9.22 dB
NS well to the heads, VDDA over channel 1  7.7 fF           32.92 dB            8.66 dB
NS well on over channel 1                  3.4 fF           33.48 dB            8.53 dB
kept, NS well also to ring and load        2.3 fF           33.67 dB            8.35 dB
=========================================  ===============  ==================  ==================

The kept plan gives VREF 0.3 dB more rejection than the schematic. The trip rejection, a row out
of reach, is 0.9 dB below the schematic's, and the larger NS well (361 fF to VSS) accounts for
0.2 to 0.3 dB of that against the smaller wells.

MIM
~~~

XCC is one capm rectangle of 63 x 63 um, so Magic extracts it as w = l = 63 um with its top
plate first, as in the schematic. The metal 3 bottom plate, which carries the substrate
parasitic, is on VDDA through vias onto channel 2's VDDA track at its left edge. The top plate is
on VBP through a via 3 patch and the metal 4 lead from VBP's metal 3 landing, 2 um from the
capm.

Ports
~~~~~

Every port is labelled on metal in the top cell.

========  =======  ===========================================================
Port      Layer    Where
========  =======  ===========================================================
VDDA      metal 2  channel 2 track, from the load's tap to the MIM's plate
VSS       metal 1  guard ring
VA        metal 2  channel 2 track over the followers
VB        metal 2  channel 2 track over the followers
KICK      metal 2  channel 2 track
VBP       metal 2  channel 1 track, from the pair to the MIM's landing
========  =======  ===========================================================

Verification
~~~~~~~~~~~~

All figures below come from one run of ``signoff run signoff/error_amp.toml -j 2`` on the
working tree at 85f95b5, which ended in ``SIGNOFF PASS error_amp``, except the schematic column
and the scratch runs named.

=====================================================  ==========================================
Check                                                  Result
=====================================================  ==========================================
DRC, KLayout deck (``sky130A_mr.drc``)                 0 errors
DRC, Magic ``drc(full)``                               0 errors
LVS, Magic extraction and netgen                       54 devices and 6 ports match
Extracted wiring capacitance                           1621 fF (563 fF between VDDA and VSS)
Planted fault ``fault_follower_well``                  caught by lvs
=====================================================  ==========================================

The schematic carries the drawn fingers and stripes with the drawn junction areas, so the 54
devices are the same on both sides.

The extracted wiring capacitance of the nets that matter:

=======  ========  ========  ===============================================================
Net      Total     To VSS    Note
=======  ========  ========  ===============================================================
VBP      81.0 fF   2.3 fF    36.4 fF to NS, 15.4 fF to ND, 15.4 fF to NC, 3.8 fF to VDDA
ND       121.9 fF  14.9 fF   62.6 fF to VDDA
KICK     171.9 fF  130.4 fF  mostly the two follower wells at KICK
FB       171.3 fF  121.1 fF  mostly the two follower wells at FB
NS       430.6 fF  360.8 fF  mostly XMTC's well
VA       30.6 fF   12.7 fF
VB       23.5 fF   10.2 fF
=======  ========  ========  ===============================================================

``loop_pm_drawn`` is the phase margin of the error amplifier's loop, simulated on the whole
monitor with the extracted amplifier (capacitance only) and the other blocks as schematics. The
limit is 45 deg. The schematic columns come from ``signoff sim signoff/error_amp.toml stability
--corner tt,ss_cold,ff_hot --schematic``.

=========  =======  ==========  ===========  ==========  ===========
Corner     Temp.    PM, drawn   PM, schem.   UGF, drawn  UGF, schem.
=========  =======  ==========  ===========  ==========  ===========
tt         -40 C    79.59 deg   81.25 deg    147 kHz     146 kHz
tt         27 C     79.99 deg   81.59 deg    135 kHz     134 kHz
tt         125 C    80.42 deg   81.97 deg    121 kHz     120 kHz
ss_cold    -40 C    80.30 deg   81.90 deg    125 kHz     125 kHz
ss_cold    27 C     80.66 deg   82.20 deg    116 kHz     116 kHz
ss_cold    125 C    81.11 deg   82.58 deg    105 kHz     104 kHz
ff_hot     -40 C    78.66 deg   80.42 deg    173 kHz     172 kHz
ff_hot     27 C     79.08 deg   80.79 deg    159 kHz     158 kHz
ff_hot     125 C    79.54 deg   81.19 deg    142 kHz     141 kHz
=========  =======  ==========  ===========  ==========  ===========

The drawn amplifier loses 1.5 to 1.8 deg at every point, from the wiring on its inner nodes (ND,
KICK, FB and NC), and the crossover moves by under 1 %. Before the drawing, with each device one
instance, the schematic gave 80.35 to 82.52 deg, so splitting the devices into the drawn fingers
and stripes moves the margin by under 0.1 deg.

In the scratch copies above, the extracted amplifier also brings ``startup`` at ss_cold, 125 C
from 18.90 us (schematic) to 18.05 us against 20 us, and ``vdda_step`` at tt gives no false
release or assertion, with VREF moving -14.4 to +15.0 mV.

The planted fault ``tests/faults/fault_follower_well.patch`` ties the last follower half's tap
to the current sources' VDDA tap instead of to KICK, in the layout alone. LVS then finds two of
XMFA's fingers with their body on VDDA. The fault ``tests/faults/fault_compensation_mim.patch``
moves XCC to VSS at a tenth of its area in both the layout and the schematic. With the patch,
DRC and LVS of error_amp still pass, and in a scratch copy with error_amp extracted in the whole
monitor ``vdda_step_release`` reads 3, 2 and 3 false releases at tt, -40, 27 and 125 C (none
without the patch).

Reference string
----------------

The reference string (``spice/vref_string.sp``) is drawn by ``layout/vref_string.py``, a gdstk
script on ``layout/kit.py`` with no router and no generator. ``make gds`` writes
``build/gds/vref_string.gds`` (top cell ``vref_string``) and ``make layout-png`` draws
``doc/vref_string_layout.png``. It holds R2 (42 res_high_po units from VR to VQ3) and the 9 pF
hold MIM XCREF from VR to VSS.

.. image:: vref_string_layout.png

Floorplan
~~~~~~~~~

The block is 69.5 x 102.3 um (7103 um2) inside one p+ guard ring at VSS. From bottom to top it
contains:

- R2, two rows of 23 res_high_po stripes each (56.4 x 30.7 um), centred under the MIM;
- the hold MIM, one capm square of 66.8 x 66.8 um, 1.5 um above the upper row's heads.

The MIM takes 63 % of the block and sets its width. The 5 um on either side of R2 are empty.

R2
~~

R2 / R1 sets the slope of VREF against temperature, and R1 lies in the PTAT core, so every unit of
R2 is drawn exactly as R1's: a vertical stripe of w 1.41 um with the polyres marker 10.6 um long,
2.16 um contact heads with two 0.19 x 2.0 um slots each, at R1's 2.5 um pitch. Magic extracts
each unit as ``sky130_fd_pr__res_high_po_1p41`` with l = 10.6, the model of R1's units, so the
drawn R2 / R1 is the count ratio 42 / 4, head resistance included.

Each row is 21 units with one dummy at each end, so every unit has a neighbour at 2.5 um on both
sides, as R1's four units have::

    row 1   D  1  2  3 ...  21  D      VR at the top head of unit 1
    row 0   D 42 41 40 ...  22  D      VQ3 at the bottom head of unit 42

Neighbouring units are joined head to head on metal 1, alternately at the lower and upper heads.
With 21 units, an odd count, row 1 leaves at the lower head of its last unit, and one metal 1
link across the 1.2 um gap takes the string down to row 0, which runs back to the left. The four
dummies have their heads on two metal 1 strips, one a side, that run down to the guard ring. No
metal crosses a resistor body.

Hold MIM and VR
~~~~~~~~~~~~~~~

XCREF is one sky130 cap_mim_m3_1 of w = l = 66.8 um. Its bottom plate (metal 3) is on VSS and
carries the plate's substrate parasitic. It runs out over the guard ring's top and sides and drops
onto the ring there through via 2 and via 1 rows. The top plate is contacted by a metal 4 bar
2.0 um wide along the capm's lower edge, with a via 3 field under it.

VR leaves unit 1's top head straight up. A via stack from metal 1 to metal 3 on the head, and a
1.41 um metal 4 strap about 3.9 um long, reach the bar. The VR port is the metal 3 pad on the head.

A first drawing had the kit cell's full metal 4 sheet over the capm. Magic then extracted
393 fF from VR to VSS beyond the MIM itself, which is metal 4 over the bottom plate counted as
wiring even under the capm that shields it (84 aF/um2 over 4410 um2, and the sheet's edges). The
kit's model already holds that capacitance. In the whole monitor it moved the start-up of VREF
from 18.90 to 19.14 us (``startup``, ss_cold, 125 C) against a 20 us limit, so the top plate is now
reached along one edge only. The capm then carries the top plate's current across the square.
Even tens of ohms in series with 9 pF would not matter behind R2 (115 kOhm).

Ports
~~~~~

Every port is labelled on metal in the top cell.

========  =======  ===================================================
Port      Layer    Where
========  =======  ===================================================
VR        metal 3  pad on the top head of unit 1 (row 1), under the strap to the MIM
VQ3       metal 1  bottom head of unit 42 (row 0, left)
VSS       metal 1  guard ring
========  =======  ===================================================

Verification
~~~~~~~~~~~~

All figures below come from one run of ``signoff run signoff/vref_string.toml -j 2`` on the
working tree over commit 85f95b5, which ended in ``SIGNOFF PASS vref_string``.

=====================================================  ==========================================
Check                                                  Result
=====================================================  ==========================================
DRC, KLayout deck (``sky130A_mr.drc``, one thread)     0 errors
DRC, Magic ``drc(full)``                               0 errors
LVS, Magic extraction and netgen                       43 devices and 3 ports match
Extracted wiring capacitance                           76.6 fF (67.5 fF on VSS, 23.0 fF on VR)
=====================================================  ==========================================

The 43 devices are the 42 units and the MIM. The comparison merges the series units and drops the
four shorted dummies, so the schematic needs no dummy instances.

The extracted capacitance of the nets that matter:

=========  ============  ===============================================================
Net        C to VSS      Note
=========  ============  ===============================================================
VR         22.3 fF       beyond the MIM, mostly the metal 4 bar over the bottom plate;
                         0.7 fF more to the upper heads of row 1
VQ3        0.7 fF        0.8 fF in all
=========  ============  ===============================================================

The 41 inner nodes of R2 carry 1.45 to 1.73 fF each (median 1.47 fF), mostly to VSS. With the
kit's typical MIM (8.97 pF for w = l = 66.8 um), VR has about 8.99 pF to VSS.

``ref_drift_drawn`` is the drift of VREF from -40 to 125 C by the box method, simulated on the
whole monitor with the extracted string (capacitance only) and the other blocks as schematics.
The limit is 60 ppm/C. The schematic columns come from ``signoff sim signoff/vref_string.toml
refdrift --corner tt,ss_cold,ff_hot --schematic`` on the same sources.

=========  ============  ============  ===============  ===============
Corner     Drawn         Schematic     VREF 27 C drawn  VREF 27 C schem.
=========  ============  ============  ===============  ===============
tt         31.40 ppm/C   31.39 ppm/C   1.23741 V        1.23741 V
ss_cold    29.54 ppm/C   29.52 ppm/C   1.23777 V        1.23777 V
ff_hot     33.36 ppm/C   33.36 ppm/C   1.23719 V        1.23719 V
=========  ============  ============  ===============  ===============

The extremes of VREF (at -40 C and at 56 or 70 C) agree with the schematic's within 5 uV. The
row is a DC figure, and the extracted units are the schematic's devices, so the two columns
differ only within the simulator's tolerance.

In a scratch copy of the project whose ``signoff/khatrip.toml`` lists the drawn string, ``signoff
sim signoff/khatrip.toml startup psrr --corner ss_cold --at temp=125`` gives:

==================  =================  ===================  ==================
Row                 String schematic   Drawn, metal 4 bar   Drawn, full sheet
==================  =================  ===================  ==================
``startup``         18.904 us          18.929 us            19.141 us
``psrr_ref``        33.377 dB          33.394 dB            33.560 dB
==================  =================  ===================  ==================

The full sheet's gain in ``psrr_ref`` comes from the same 0.39 pF, which the silicon does not
have.

Start-up
--------

The start-up (``spice/startup.sp``) is drawn by ``layout/startup.py``, a gdstk script on
``layout/kit.py`` with no router and no generator. ``make gds`` writes ``build/gds/startup.gds``
(top cell ``startup``) and ``make layout-png`` draws ``doc/startup_layout.png``. Every transistor
is a 5 V device drawn from the kit's layer rules, and XCD is drawn from the kit's MIM layers
(capm, via3 and metal 4 over a metal 3 bottom plate).

.. image:: startup_layout.png

Floorplan
~~~~~~~~~

The block is 155.5 x 40.5 um (6302 um2) inside one p+ guard ring at VSS. The 40 x 40 um MIM sets
its height. From bottom to top it contains:

- the resistor band at the bottom left, 104.2 um long, with the four res_high_po stripes of XRSD1
  to XRSD4 (w 0.35 um, l 100 um) in a serpentine from S to SD and the two stripes of XRRS1 and
  XRRS2 (w 1 um, l 60.4 um) below them, all lying along x;
- the headroom replica at the bottom right: XMRI in its own n-well at H, with an n-tap on each
  side, and XMRN and XMRM beside it on two local tracks (HS, HD);
- the NMOS row with its gate heads up: the logic NMOS, XMSD (three L 20 um gates) above the
  band's right end, and XMKV (two L 20 um gates);
- one channel of nine metal 2 track heights, KICK and H sharing one at opposite ends;
- the PMOS row in one n-well at VDDA, the logic PMOS with their heads down and the four VBP
  copies (XMDC, XMRP, XMRC, XMSU, all at L 15 um) with their heads up towards the n-tap.

XCD lies at the left end over the logic and the band's left part, with its bottom plate on
VSS and tied to the guard ring's left side. Its top plate comes out on metal 4 to a landing right
of the MIM and drops to D's track. S, H and Y rise from the bottom region to their tracks on
metal 3. The region above the band (about 60 x 8 um) is empty, because the replica's W 10 um
fingers set the height of the bottom region.

VBP
~~~

VBP enters four PMOS devices (six gates) and XMKV's drain. Each bias gate is contacted on a 1 um
poly tab above its diffusion, and one metal 1 bar joins the tabs. The sources reach the n-tap
over the bar on short metal 2 hops, the drains leave downwards and never cross it, and XMKV's
drain rises through the gap between XMRC and XMSU, where both neighbours are VDDA sources. The
VDDA well reaches down over the whole channel and up as far as the guard ring allows. In Magic's
extraction, wiring near a well's edge keeps a share of fringe to the substrate, so the well is
drawn as large as the ring allows.

VREF enters only XMRI's four gates. Its four heads are joined by one metal 1 bar below XMRI, over
XMRI's own well, and the port is labelled there.

Matching
~~~~~~~~

The bias copies share one row, one orientation, L 15 um and the same gate tab. XMRP sits on the
same diffusion as XMRC, so the half-current threshold of Y holds, and XMRN and XMRM share their
source. No device has dummies, because the start-up's thresholds need these ratios only within
about 20 %. XMRI's fingers (W 10 um, L 4 um) are the comparator input's finger size, but the
layout does not match the two devices across blocks.

The schematic carries the drawn fingers (XMSU as two W 4 um, XMRC as two W 3 um, XMRI as four
W 10 um devices) and the drawn junction areas, and its wire-load MIMs on S and Y are gone.

Ports
~~~~~

Every port is labelled on metal in the top cell.

========  =======  =======================================================
Port      Layer    Where
========  =======  =======================================================
VDDA      metal 1  n-tap strip above the PMOS row
VSS       metal 1  guard ring
VBP       metal 1  bar through the bias gates' tabs
VREF      metal 1  bar on XMRI's four gate heads, bottom right
KICK      metal 2  channel track, under the MIM
READY     metal 2  channel track, under the MIM
========  =======  =======================================================

KICK and READY lie under XCD's plates, so a parent reaches them on metal 2 or below.

Verification
~~~~~~~~~~~~

All figures below come from one run of ``signoff run signoff/startup.toml -j 2`` on the working
tree after commit 85f95b5, which ended in ``SIGNOFF PASS startup``, except the schematic column
and the monitor runs named below.

=====================================================  ==========================================
Check                                                  Result
=====================================================  ==========================================
DRC, KLayout deck (``sky130A_mr.drc``)                 0 errors
DRC, Magic ``drc(full)``                               0 errors
LVS, Magic extraction and netgen                       38 devices, 21 nets and 6 ports match
Extracted wiring capacitance                           698 fF (304 fF VDDA to VSS, most of it the
                                                       n-well)
=====================================================  ==========================================

The comparison merges the fingers and the series stripes, so netgen counts 35 devices on each
side.

The extracted capacitance of the nets that matter, besides the devices:

=======  ========  ========  =================================================================
Net      Total     To VSS    Note
=======  ========  ========  =================================================================
VBP      33.4 fF   1.7 fF    27.9 fF to VDDA, 2.0 fF to S, 0.6 fF each to H and Y, 0.4 fF to SB
VREF     12.4 fF   2.5 fF    3.8 fF to H, 3.2 fF to HS, 2.7 fF to HD
S        28.9 fF   8.8 fF    7.1 fF to VDDA, 4.0 fF to Y
Y        25.7 fF   5.1 fF    5.2 fF to VDDA, 4.8 fF to SB, 4.0 fF to S
D        160 fF    147 fF    beyond XCD itself (see below)
=======  ========  ========  =================================================================

Of D's 147 fF to VSS, 137 fF is what Magic extracts beside the device for a lone 40 x 40 um MIM
with nothing else near it (a MIM-only test cell), so the wiring adds about 11 fF. Magic seems to
count the capm edge against the bottom plate, which the kit's model already holds in its
perimeter term, so READY's delay reads about 4 % long in the drawn runs.

``startup_drawn`` is VREF's settling within 1 % after a 10 us VDDA ramp, simulated on the whole
monitor with the extracted start-up (capacitance only) and the other blocks as schematics. The
limit is 20 us. The schematic column comes from ``signoff sim signoff/startup.toml startup
--corner tt,ss_cold,ff_hot --schematic`` on the same tree.

=========  =======  ==========  ==============  ================  ====================
Corner     Temp.    Drawn (us)  Schematic (us)  READY drawn (us)  READY schematic (us)
=========  =======  ==========  ==============  ================  ====================
tt         -40 C    14.03       14.00           19.55             18.84
tt         27 C     13.38       13.63           19.41             18.86
tt         125 C    15.92       16.15           19.05             18.61
ss_cold    -40 C    15.77       15.73           21.62             20.86
ss_cold    27 C     15.68       15.94           21.70             21.12
ss_cold    125 C    18.33       18.58           21.34             20.88
ff_hot     -40 C    12.55       12.52           17.27             16.62
ff_hot     27 C     11.44       11.65           17.04             16.54
ff_hot     125 C    13.78       13.99           16.71             16.32
=========  =======  ==========  ==============  ================  ====================

READY is the bench's ``ready_us``. It comes 2.9 to 6.0 us after VREF's settling in the drawn runs.
The former schematic (single devices, estimated junction areas, 5 fF wire loads on S and Y) gave
18.23 us at ss_cold, 125 C. Removing the wire loads moves that to 18.40 us, the drawn junction
areas to 18.46 us and the drawn fingers to 18.58 us (``signoff sim`` in a scratch copy, one
change at a time). The extracted block is then 0.25 us faster than its schematic at that point.

Two runs of ``signoff sim signoff/khatrip.toml startup psrr --corner ss_cold`` in scratch copies
show the block's effect on the whole monitor with the other five drawn blocks extracted (commit
85f95b5):

==========================================  ==================  ===================
Start-up in the monitor                     startup, 125 C      psrr_ref, 125 C
==========================================  ==================  ===================
former schematic                            18.49 us            33.42 dB
drawn schematic, not extracted              18.84 us            33.38 dB
drawn and extracted                         18.59 us            33.17 dB
==========================================  ==================  ===================

The extracted start-up costs VREF's rejection 0.21 dB, about 4 fF of ground-referred load on VBP,
and the larger drain junction of XMKV2 (2.7 um2 drawn against 1.5 um2 estimated) another 0.05 dB.
