Layout of the PTAT core
=======================

The PTAT core (``spice/ptat_core.sp``) is drawn by ``layout/ptat_core.py``, a gdstk script with
no router and no generator library. ``make gds`` writes ``build/gds/ptat_core.gds`` (top cell
``ptat_core``) and ``make layout-png`` draws ``doc/ptat_core_layout.png`` with KLayout. The pnp
units are the kit's fixed cell ``sky130_fd_pr__rf_pnp_05v5_W3p40L3p40``, referenced from
``libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds``. The resistors and the 5 V PMOS are drawn from the
kit's layer rules.

.. image:: ptat_core_layout.png

Floorplan
---------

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
---------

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
--------------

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
--

R1 is four res_high_po units in series, each w 1.41 um and l 10.6 um, with one dummy at each end::

    D a b c d D

The units are vertical at a 2.5 um pitch, with 2.16 um contact heads and two 0.19 x 2.0 um
contact slots per head. The poly resistor marker is drawn 10.6 um long, which Magic extracts as
l = 10.6 (``sky130_fd_pr__res_high_po_1p41``, the same model as the schematic's w = 1.41 unit).
The series links alternate between the bottom and the top heads. VB lands on unit a's top head,
and unit d's top head sits on row 1's VE2 track, which carries VE2 on to the array. Both dummies
have their heads on one metal 1 strip that runs down to the guard ring.

Mirror
------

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
-----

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
------------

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
