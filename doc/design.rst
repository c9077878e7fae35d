Design notes
============

khatrip compares the core rail VCCD, divided by a trimmed resistor string, with a bandgap
reference of about 1.24 V. The reference is a series bandgap ("Series Realized Band Gap Reference
(BGR)", sections on R1 and R2). A PTAT current is set by ΔVBE of a 1:8 pnp pair across R1, and
the same current through R2 and a third pnp gives VREF. The error amplifier is the level-shifted
NMOS-input type. PMOS source followers lift both emitters into the range of an NMOS pair, and the
pair's PMOS load sets the mirror gate VBP at VDDA - VSG, so the core keeps its current when VDDA
sags to 2.7 V.

On the rail side a 5-bit divider brings VCCD down to a tap VTAP near VREF. A two-stage
comparator on VDDA compares the two, and its hysteresis is a resistor ratio times VREF. Two
5 V inverter chains on VCCD shift its output and the start-up block's READY down to BOD and RDY.

Every block runs on copies of the core current. The mirror's unit is W 20 L 15 um at 5 uA and
27 C, and every copy of VBP is a width ratio at L 15, so all bias currents are PTAT. Every MOS
carries junction areas of W x 0.5 um of diffusion on each side (ad = as = 0.5 W,
pd = ps = 2 (W + 0.5)), except the divider's switches, which use 0.29 um.

============================  ==========  ======================  ===================
copy of VBP                   W (um)      current at 27 C         block
============================  ==========  ======================  ===================
mirror M1, M2, M3             20          5 uA each               ptat_core
tail bias copy, degenerated   80          5 uA                    error_amp
S pull-up                     8           2 uA                    startup
headroom replica source       6           1.5 uA                  startup
headroom replica pull-up      3           0.75 uA                 startup
delay charge                  2           0.5 uA                  startup
comparator tail               16          4 uA                    comparator
PRB and Y pull-ups            4 each      1 uA each               comparator
start-up bleed                0.6         ~150 nA                 comparator
============================  ==========  ======================  ===================

PTAT core
---------

The amplifier forces VA = VB, so R1 carries ΔVBE = VT ln 8 between Q1 (one unit) and Q2 (eight
units). That is 54.6 mV at 27 C in a tt run of the kit's pnp at 5 uA. We want 5 uA a branch, so

- R1 = 54.6 mV / 5 uA = 10.9 kOhm, built as four units of 2.73 kOhm,
- each unit is res_high_po with w = 1.41 um and l = 10.6 um, 7.7 squares of 325 Ohm/sq plus one
  221 Ohm head, 15 um2 and ~0.2 % sigma,
- the branch current is 5.0 uA at 27 C, 3.9 uA at -40 C and 6.3 uA at 125 C.

R1's units are drawn identical to R2's, so R2/R1 is a ratio of counts with equal head fractions
and equal temperature coefficients (DR-10). With four units, one unit missing moves the PTAT
current by +33 %.

We use the pnp_05v5 W3p40L3p40 cell, because the W0p68 cell's high-injection knee (~33 uA) bends
ΔVBE. Each unit is its own instance, because copies made with m share one mismatch draw. Q1 is
one unit with VEB 0.72 V at 27 C (0.84 V at -40 C, 0.54 V at 125 C). Q2 is eight units with VEB
0.667 V at 27 C. Q3 is also eight units, so that it runs at Q2's current density and tracks Q2
in the common centroid. It gives the CTAT part of VREF, -2.0 mV/C at 5 uA. The layout is a 5 x 5
common centroid with Q1 at the centre and dummies around (``doc/layout.rst``).

The mirror is three 5 V PMOS of W 20 L 15 um.

- W L = 300 um2 keeps sigma Vth at 12 mV um / sqrt(300) = 0.69 mV.
- At W/L = 1.33 the devices are in strong inversion, gm/ID ~5 /V, so the current mismatch is
  0.35 % sigma. The limit is 1 % (DR-9), because 1 % of I3 moves VREF by ~6 mV.
- VSG is ~1.6 V at ss, -40 C. With VBP ~1.1 V at VDDA 2.7 V, M3 still has ~1.4 V of VSD above VR.

Error amplifier
---------------

VA and VB sit at 0.54-0.84 V over -40 to 125 C, too low for an NMOS pair, and a PMOS pair cannot
set the mirror gate near VDDA without an offset. We therefore lift VA and VB by 5 V PMOS source
followers, each in its own n-well tied to its source, so there is no body effect and the shift
is VSG, ~1.0-1.3 V. An NMOS pair senses the lifted FA and FB, and its PMOS mirror load puts VBP at
VDDA - VSG directly, where the core mirror's gate must be. FB drives the side whose drain is the
load's diode, so VB above VA raises VBP and cuts the core current. That is negative feedback
through R1. The VA follower's output is the port KICK, where the start-up leaker injects.

Bias leg
~~~~~~~~

A PMOS diode, four res_high_po and a self-cascode NMOS diode in series set the follower currents.
The resistor takes the supply left over, so the leg works from 2.7 V at ss, -40 C (DR-4).

- The leg carries 2.1 uA at tt, 3.3 V, 27 C, 0.76 uA at 2.7 V, ss, -40 C, and 3.2 uA at 3.6 V,
  ff, 125 C (dc runs of core, amplifier and string).
- The PMOS diode has W L = 300 um2, as the follower sources it sets (current match 0.5 %).
- The resistor is 4 x 130 kOhm (w 0.69 um, 471 Ohm/um). It drops what is left after VSG + VGS,
  1.1 V at tt and 3.3 V, at 2 uA.
- In the self-cascode diode the upper device has 10x the W/L of the lower one, so the lower one
  sits in triode. W/L = 1 for the lower device keeps VGS at ~Vth + 0.15 V (0.95-1.1 V), so the
  leg and the followers come alive by VDDA ~2.2 V on a ramp. At W/L 0.2 NB was 1.25 V and the
  core started only at the ramp's end.

Followers and pair
~~~~~~~~~~~~~~~~~~

- Follower current sources are 1:1 copies of the leg, 300 um2 each for 0.5 % match. A 1 %
  mismatch moves one follower's VSG by 1 % / (gm/ID 20) = 0.5 mV.
- Followers are W 60 L 5. W L = 300 um2 gives sigma Vth 0.69 mV (DR-9). W/L = 12 puts them near
  weak inversion (gm/ID ~20), so VSG stays at ~Vth + 0.1 V. At 2.7 V, ss, -40 C, FA = 0.84 +
  1.25 V, which leaves the current source 0.6 V of VSD.
- The pair carries 2.5 uA a side at tt. W L = 200 um2 gives sigma Vth 8 mV um / sqrt(200) =
  0.57 mV (DR-9). W/L = 8 keeps it in weak inversion (gm/ID ~22) for the most gm per uA and the
  lowest VGS (0.9-1.1 V with body effect), so the tail keeps its headroom at 125 C.

Load, tail and compensation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Each side of the load is two W 20 L 15 devices in series, one W 20 L 30 device, because the
  kit's bins stop at L 20. That is half the core mirror's W/L at half its current (tail 5 uA),
  so the balanced load's VSG equals the core mirror's and the pair needs no systematic offset.
  With 600 um2 a side the load's 0.5 mV of offset reaches the input as ~0.15 mV
  (gm_load / gm_pair).
- The tail is a self-cascode pair of ~5 uA with ~0.3 V of headroom, which it still has at 125 C
  where VA is 0.54 V (DR-11).
- The tail's gate comes from a copy of the core current, not from the leg. The leg's current is
  set by a resistor and follows VDDA, and a tail on it pushed each fast VDDA step through the
  slow load mirror into VBP (VREF -10 % on a 100 ns step).
- That copy is four core units wide with a 45 kOhm res_high_po in its source (w 0.69, l 95),
  0.2 V at 5 uA, into an NMOS diode equal to the tail. Undegenerated, the tail, the load's VSG
  and the core's VSG form a loop of gain ~1, which latched the bandgap at VREF 2.4-2.7 V on slow
  ramps below 3.0 V. The resistor cuts that gain to ~0.6 and leaves one operating point
  (``doc/failures.rst``).
- Compensation is an 8 pF MIM (63 x 63 um) from VBP to VDDA, so VBP is the dominant pole and a
  VDDA step moves the gate with the mirror's sources. Its top plate is on VBP, so the bottom
  plate's substrate parasitic sits on VDDA. Against ~100 fF of ground-referred load on VBP (the
  pair's drain, Cgd of the copies, the wire) it holds VBP's share of VDDA ripple above the
  loop's crossover at ~99 %. With 4 pF, VREF's rejection was 29 dB near 300 kHz.

Start-up
--------

A leaker PMOS from VDDA into KICK conducts while its gate S is low, so the amplifier pulls VBP
down and the core conducts. A VBP copy then lifts S and turns the leaker off.

- The leaker is W/L 2/2, ~20 uA at VSG 2 V. It lifts FA ~0.3 V above FB, and the pair then
  steers its whole tail to the VBP side.
- The S pull-up is a VBP copy of 2 uA at 27 C (W 8 at L 15).
- The S pull-down is 1.1 MOhm of res_high_po (w 0.35 um, 4 x l 100 um, 2.7 kOhm/um) and one long
  NMOS diode (three L 20 devices in series, W 1 L 60). It sinks ~0.4 uA at S = 3.6 V, ff, 125 C,
  below 0.5 uA, so with the core on S sits within ~0.1 V of VDDA and the leaker is off even at
  ff, 125 C. With the core off S floors at the diode's Vth (0.7-0.95 V), which gives the leaker
  more than 1 V of VSG at VDDA 2.2 V. A stack of 5 V diodes would floor S near 2 V, above the
  leaker's reach at VDDA 3.0 V and -40 C (DR-4).
- The S detector (SB = NOT S) uses long devices, so its shoot-through stays under 2 uA while S
  crosses mid-rail.
- During the ramp the VBP-to-VDDA MIM and the mirror gates (~11 pF) drag VBP up with VDDA
  (3.6 uA at 0.33 V/us), harder than the amplifier's tail can pull it down, so the leaker alone
  started the core only after the ramp's end. An NMOS pull-down on VBP while S is low fixes
  that. W 3 L 40 (two L 20 in series) sinks ~6 uA at VGS 2 V, enough against the ramp's drag and
  weak enough not to pull VBP far below VDDA - VSG. W 1 L 10 with the 2 pF MIM overshot VREF to
  2.1 V.

READY
~~~~~

READY (DR-8) is S high AND a headroom replica, followed by a delay. The logic is 5 V CMOS on
VDDA, and READY swings 0 / VDDA.

- The replica is a copy of the comparator's input device, W 40 L 4 in its own n-well, gate at
  VREF, fed from VDDA by a 1.5 uA VBP copy (W 6 at L 15). That is the current density of the
  comparator's tail copy (4 uA, W 16), so both need the same VSD.
- Its source resistor is 2 x 20 kOhm (w 1, l 60.4, the comparator's R_S width). It drops 60 mV at
  1.5 uA against the comparator's 10 kOhm x 2-4 uA = 20-40 mV, so the replica needs 20-40 mV
  more headroom.
- It runs at 1.5 uA against the comparator device's 2 uA, 0.75x the density, ~-10 mV of VSG in
  weak inversion.
- Together the replica leaves saturation ~10-30 mV of VDDA before the comparator does. This is
  an estimate from the sizes and was not simulated.
- The replica's current goes into an NMOS mirror whose output Y is pulled up by a 0.75 uA copy
  (W 3). Y falls (headroom good) only while the replica carries more than half its 1.5 uA.
- The delay is a 0.5 uA PTAT copy (W 2 at L 15) charging a 3.2 pF MIM (40 x 40 um), which
  reaches the detector's ~VDDA/2 in ~8 us at tt. An NMOS empties the MIM from VDDA in under
  50 ns when either condition falls, so READY falls within a few gate delays.
- The detector is a balanced inverter (PMOS W/L 3x the NMOS's) with its threshold near VDDA/2.
  A threshold near Vth_n fell with temperature while the PTAT charge current rose, so READY came
  0.5-1.8 us before VREF's 1 % settling at 125 C. VDDA/2 is flat in temperature and highest at
  the fast 3.6 V corner, where the charge current is largest. L 4 keeps the shoot-through under
  5 uA while D crosses.
- The output inverter drives READY's wire (8 fF), level_down and the comparator's gate.

Output string
-------------

VREF = VR = VEB3 + I3 R2. R2 is a string of N units drawn identical to R1's four (w 1.41 um,
l 10.6 um, 2.73 kOhm each). R2/R1 is then N/4, so the PTAT term is (N/4) VT ln 8 whatever the
sheet resistance corner.

N sets the bow, which we chose by the box method ("Series Realized Band Gap Reference (BGR)",
section on R2). In a tt dc sweep from -40 to 125 C at 3.3 V:

=====  ==========  =====  ==========  =========  ===============
N      R2          R2/R1  box         bow peak   VREF at 27 C
=====  ==========  =====  ==========  =========  ===============
41                 10.25  36 ppm/C    15 C
42     114.7 kOhm  10.5   25 ppm/C    ~50 C      1.235 V
=====  ==========  =====  ==========  =========  ===============

We use N = 42. The hold capacitor is a 9.0 pF MIM (66.8 x 66.8 um) from VR to VSS, top plate on
VR. With R2's 114.7 kOhm it makes a 1.0 us pole outside the loop, which filters VDDA ripple and
steps above the loop's crossover and holds VREF against the comparators' kickback. It was 8 pF
until the I/O comparator was added (I/O-rail threshold, below).

Trim divider
------------

VTAP = VCCD R_bot / (R_top + R_bot) goes to the comparator against VREF, so the falling trip is
VREF (R_top + R_bot) / R_bot. We put the trim in R_top, where one unit moves the trip by the same
VREF / 120 = 10.3 mV at every code. A trim in R_bot would step unevenly.

The unit u is one res_high_po of w 0.69 um and l 19 um, a 0.41 kOhm head plus 27.9 squares of
325 Ohm/sq. Every unit is its own instance, so the ratio's mismatch and drift are those of equal
units. From the divider bench on the schematic:

=====================  ==========
corner                 unit
=====================  ==========
tt, 27 C               9.47 kOhm
-40 C                  9.22 kOhm
125 C                  10.03 kOhm
res high, -40 C        10.32 kOhm
res low, -40 C         7.99 kOhm
=====================  ==========

The string, from VCCD down:

- trim segments of 1, 2, 4, 8 and 16 units, where bit k = 1 puts 2^k units in series,
- R_fixed of 21.5 units down to VTAP,
- R_bot of 120 units from VTAP to VSS, so one unit is VREF / 120 = 10.3 mV of trip at
  VREF 1.237 V.

Ratio and code 16
~~~~~~~~~~~~~~~~~

VREF is 1.237 V with the least-drift R2, so R_top / R_bot = 1.62 / 1.237 - 1 = 0.310 and R_top
is 37.2 units at code 16. With 21 units fixed, code 16 tripped at 1.6198 V (divider bench, with
switch resistance), on the search's decision boundary. Half a unit more puts it mid-step, at
~1.625 V, so the typical part trims to code 16 with 5 mV of margin on each side of the decision.
The half unit (l = 9.5) sits outside the segments, so every step stays a whole unit.

- At code 16, R_top = 37.5 units and R_top / R_bot = 0.313, a trip of 1.625 V with VREF
  1.2374 V.
- trip(31) - trip(0) = 31 units = +320 mV, less the on-resistance of the shorted switches.
- VTAP's Thevenin resistance at code 16 is 120 u || 37.5 u = 28.6 u, ~0.27 MOhm.

Resistance and current
~~~~~~~~~~~~~~~~~~~~~~

The total is 141.5 units plus the code. From the unit's 9.47 kOhm at tt and 27 C that is 1.34,
1.49 and 1.63 MOhm at codes 0, 16 and 31, above the 1.45 MOhm at code 16 that DR-12 asks. Code 0
at res low, -40 C and 1.95 V then draws ~1.73 uA. In the current bench, 146 units drew 1.67 uA
at ff_hot and -40 C.

Switches
~~~~~~~~

Each segment is shorted by a 5 V PMOS whose source and n-well sit at the segment's top, so it
has no body effect. TRIMk drives its gate directly from sc_hd logic on VCCD.

- TRIMk = 1 puts the gate at VCCD, so VSG <= 0, the switch is off and the segment counts. The
  trip rises with the code (DR-1).
- TRIMk = 0 puts the gate at 0 V, so VSG is the segment's top voltage.
- When off, the drain sits below the source, so the drain-to-well junction is reverse biased.
- The 16-unit segment is lowest, so no conducting switch has more than 15 units above it. Its
  source then sits at or above VCCD (1 - 15 / 161) = 1.47 V on the 1.62 V rail, and 1.36 V on a
  1.50 V rail, against \|Vthp\| ~1.1 V at ss, -40 C. The divider bench (schematic, ss_cold, -40 C)
  gave 0.42 kOhm at VSG 1.47 V and 0.62 kOhm at VSG 1.36 V.
- W/L = 60 / 0.5 keeps every on-resistance under 1 kOhm at ss, -40 C down to a 1.5 V rail. 0.2-0.6
  kOhm is 0.2-0.6 mV of trip per switch (VREF Ron / R_bot). On the 1.62 V rail it moves less than
  0.1 kOhm over -40 to 125 C, under 0.1 mV of trip per switch (same bench, tt and ff_hot).
- A tap multiplexer at the ~1.2 V tap would leave its pass devices VSG ~1.2 V, with no overdrive.

The string's inner nets are short poly-to-metal links of under 1 fF each, below the kit
resistor's own poly-to-substrate capacitance, which the model carries. VTAP's run to the
comparator is carried in the top.

Comparator
----------

The comparator is two continuous-time stages on VDDA, biased by VBP copies. It reads good (GOOD_A
high) while VTAP is above VREF and trips when VTAP falls below VREF.

- Stage 1 is a PMOS pair with source resistors R_S and an NMOS mirror load. Its output O1 is high
  when good.
- Stage 2 is a weak CMOS inverter from O1 to O2, which is low when good.
- GOOD_A = good AND READY AND NOT PRESET (DR-5), a ratioed NOR whose only pull-up is a VBP copy.
  With no bias, starved or unpowered, GOOD_A stays low.

The inputs sit at 1.2 V, so a PMOS pair with each device in its own n-well at its source leaves
the tail copy its headroom down to VDDA = 2.7 V at ss, -40 C. VSG is ~1.23 V at 50 nA/um and
L = 4 (gm/ID tables), and T was 2.30 V at VDDA 2.7 V in the scratch run.

Hysteresis
~~~~~~~~~~

Hysteresis (DR-3) is a resistor ratio times VREF. In the not-good state a PMOS M3 with its gate
at 0 V sinks a current I_H from the VREF side's source node S2 through R_H.

- I_H = (V(S2) - V(X)) / R_H, with V(S2) = VREF + VSG(M2) and V(X) = VSG(M3).
- The two VSGs cancel to a density-ratio term, so I_H ~ VREF / R_H, ~2 uA.
- The extra drop I_H R_S in S2's resistor moves the threshold up by (R_S / R_H) VREF, ~21.5 mV
  at the input and ~29 mV at the rail.
- In the good state M3 is off, so the falling trip has no hysteresis term, and the hysteresis
  drift does not reach it.

M3 runs at 0.1 uA/um, ~8x the pair's density in that state, so VSG(M3) - VSG(M2) ~ n UT ln 8 ~
80 mV. That is 7 % of I_H and moves ±2 % over -40 to 125 C. M3's sigma of 1.3 mV is 0.1 % of I_H.
R_H is four series segments of R_S's 1 um width. PRESET forces the hysteresis state to rail-good
(M3 off), so the next decision after PRESET falls is a falling one.

Scratch runs of the comparator and level_down with res_high_po dividers for VREF and VTAP gave a
hysteresis of 29.3-30.3 mV at the rail (tt, ss, ff at -40, 27 and 125 C), an input offset sigma
of 1.8 mV (30 fixed seeds, tt), and an offset drift from 27 C to -40 or 125 C within 0.35 mV at
the rail.

Stage 1
~~~~~~~

- The tail copy is 4 uA at 27 C (0.8 core unit, 3.1 uA at -40 C) at L = 15. I_H comes out of it
  in the not-good state.
- R_S is 10 kOhm a side (w 1 um, 325 Ohm/sq plus a 0.3 kOhm head). gm R_S ~0.5 keeps the pair's
  transconductance for the trip delay.
- The pair runs in weak inversion, 2 uA at 50 nA/um and gm/ID ~16 /V. A shared well would add
  (n - 1) I_H R_S of body effect to the hysteresis (+10 mV at tt).
- W L = 160 um2 gives sigma Vth 12 mV um / sqrt(160) = 0.95 mV a device, 1.3 mV for the pair and
  1.8 mV at the rail before trim (DR-9). Larger gates kick VREF and VTAP harder. With W = 80 a
  37 mV VTAP step moved VREF by -11 mV at ss, -40 C, through 100 kOhm and 1 pF.
- The mirror load runs in strong inversion (1 uA/um at L = 8, gm/ID ~6 against the pair's ~16),
  so its Vth mismatch (8 mV um / sqrt(16) = 2 mV) reaches the input at ~0.35x. It is small,
  because O1's capacitance sets the trip delay (a swing of ~1 V on ~0.3 uA of imbalance).
- The start-up bleed is a 0.03-unit copy into a 1:1:1 NMOS mirror, ~150 nA on both O1 and D1.
  While VDDA rises the pair's wells ramp with T and their drain junctions (~40 fF) drag O1 up by
  ~50 nA before the mirror's gates have charged, and the sink on O1 holds the state at not good.
  The equal sink on D1 is mirrored into O1's other side, so at balance (~1 uA a side) the two
  cancel. What is left is their mismatch, 8 mV um / sqrt(8.4) = 2.8 mV of Vth, ~4 % of 150 nA =
  6 nA, 0.2 mV at the input.

Stage 2 and logic
~~~~~~~~~~~~~~~~~

- The inverter's PMOS gate is O1 itself, ~0 V when stage 1 is starved or not good. At power-up
  it holds O2 high (not good) with VSG = VDDA, ahead of the VBP-copy pull-up of Y, which sees
  only VDDA - VBP. A current-source load here lost that race at VDDA ~1.5 V.
- O1 swings from 0.05 V (not good) to ~VTAP + VSG ~2.2 V (good), and the inverter switches near
  1.4 V, so a falling trip moves O1 by only ~0.8 V. The imbalance this needs at O1 is of the order
  of nA, under 0.1 mV at the input.
- The NMOS is 4 um2 (~12 fF on O1), on with VGS ~2.2 V in the good state.
- The PMOS is W/L 0.42 / 10, a few uA at VSG 2.5 V (estimate, O2 rises 1 V on ~20 fF in
  ~10 ns). In the good state VSG = VDDA - O1 = 0.9-1.4 V, so it leaks under 1 uA (estimate) at
  ff, 125 C and 3.6 V.
- PRESET has a weak pull-down, the longest NMOS (L = 20, the kit's limit) with its gate at VDDA,
  ~1 uA from a 1.8 V driver.
- PRB = NOT PRESET is ratioed, because PRESET (0 / VCCD) is too low to switch a VDDA PMOS. PRESET
  drives only an NMOS (VGS 1.5 V at ss, -40 C sinks more than 10x the pull-up), and the pull-up
  is a 1 uA VBP copy that draws current only while PRESET is high.
- G = NAND(O2, PRB) is high in the rail-good state, which turns M3 off. PRESET forces G high and
  leaves O2 to follow VTAP - VREF, so O2 has settled when PRESET falls and GOOD_A cannot glitch
  high on a rail below the trip. G drives M3's gate (80 um2, ~0.2 pF) in a few ns.
- Y = NOR(O2, RB, PRESET) has a 1 uA VBP-copy pull-up (no bias, Y low) and minimum NMOS
  pull-downs, each sinking more than 10x 1 uA, PRESET's at VGS = VCCD.
- Two inverters square up Y's slow rise and drive GOOD_A (~8 fF of wire and the down-shifter).

The bias copies put 16 x 15 + 4 x 15 + 4 x 15 + 0.6 x 15 = 369 um2 of gate on VBP. The
schematic first carried the block's inner wire loads (O1, O2, T) as minimum MIMs of ~5 fF. The
comparator is now drawn, and its extraction gives 27.3 fF on O1, 15.7 fF on O2 and 9.4 fF on T
(``doc/layout.rst``). The larger O1 load makes the trip delay 0.33-0.50 us against 0.23-0.37 us
with the estimates, and VBP's wiring is drawn over VDDA wells, because capacitance from VBP to
VSS costs VREF's supply rejection.

Down-shifter
------------

A 5 V inverter on VCCD needs no level shifter going down. Its PMOS gate at VDDA, above VCCD, is
simply off (VSG < 0), and at 0 V it has VSG = VCCD, 1.5 V against \|Vth\| ~1.18 V at ss, -40 C,
so the PMOS is twice the NMOS's width. With VDDA absent GOOD_A and READY sit at 0 V, so BOD is
high and RDY low with no extra gate.

- GOOD_A to NA, NB and BOD is three inversions, so BOD = NOT GOOD_A.
- READY to RA and RDY is two inversions, so RDY = READY.
- The input inverters are the only devices on VDDA-level nets, and they are small (~3 fF of gate
  on GOOD_A and on READY).
- The BOD chain's second stage is 2x the first.
- The output drivers charge 10 fF of standard-cell input and wire in under 10 ns at 1.5 V, ss,
  -40 C.

Top level and wire loads
------------------------

``spice/khatrip.sp`` only connects the eight leaf blocks, with second instances of the
comparator and the down-shifter for the I/O rail, and carries the estimated wire loads of the
nets that cross block boundaries. No device of its own sets a figure.

==========  =============================================  ==============================
inner net   meaning                                        level
==========  =============================================  ==============================
VBP         amplifier output, mirror gate                  VDDA - VSG
VA, VB      Q1 emitter, top of R1                          0.54-0.84 V
VR (VREF)   output of the bandgap                          ~1.24 V
VQ3         Q3 emitter, bottom of R2                       VEB3
KICK        VA follower output, start-up injection         VA + VSG
READY       start-up done                                  0 / VDDA
GOOD_A      comparator output                              0 / VDDA
VTAP        divider tap                                    ~VREF at the trip
VTAP_IO     I/O divider tap                                ~VREF at the I/O trip
GOOD_IO_A   I/O comparator output                          0 / VDDA
==========  =============================================  ==============================

The wire loads are runs of metal 2/3 over substrate, ~0.04 fF/um plus fringe, each modelled by
a small MIM at the kit's 2 fF/um2.

==========  =====================================================  =======  ======  ============
net         run                                                    length   load    MIM
==========  =====================================================  =======  ======  ============
VBP         amplifier to core mirror, start-up and comparator      ~400 um  20 fF   3.2 x 3.2 um
VREF        output branch to comparator and headroom replica       ~300 um  15 fF   2.7 x 2.7 um
VTAP        divider to comparator                                  ~200 um  10 fF   2.2 x 2.2 um
GOOD_A      comparator to down-shifter                             ~150 um  8 fF    2.0 x 2.0 um
READY       start-up to comparator and down-shifter                ~150 um  8 fF    2.0 x 2.0 um
VBP         on to the I/O comparator, over a VDDA strip (to VDDA)  ~180 um  9 fF    2.1 x 2.1 um
VREF        on to the I/O comparator                               ~180 um  9 fF    2.1 x 2.1 um
VTAP_IO     I/O divider to I/O comparator                          ~200 um  10 fF   2.2 x 2.2 um
GOOD_IO_A   I/O comparator to its down-shifter                     ~350 um  18 fF   3.0 x 3.0 um
READY       on to the I/O comparator and down-shifter              ~200 um  10 fF   2.2 x 2.2 um
==========  =====================================================  =======  ======  ============

Each femtofarad from VBP to VSS costs VREF's VDDA rejection about 0.05 dB, so VBP's run on to the
second comparator lies over a VDDA strip and its load goes to VDDA (``doc/failures.rst``).

I/O-rail threshold
------------------

A second falling threshold watches the 3.3 V I/O rail VDDIO (3.0-3.6 V), for the die's pads or for
VDDA itself when VDDIO is tied to it. It is designed at 2.80 V, and it takes the core rail's trim
code, so one search and one stored code serve both thresholds. The reason is that the dominant
untrimmed error is VREF's (16.6-19.6 mV sigma, 1.3-1.6 %, ``model_mc``), a relative error common to
both channels. A divider whose trip moves by the same fraction per code as the core divider's is
trimmed by the same TRIM[4:0].

The channel is a second divider (``io_divider``), a second instance of the comparator on VREF,
and a second down-shifter, whose BOD output is BOD_IO. PRESET and READY are
shared, so BOD_IO is also high during trim presets and until the monitor is ready. The second
down-shifter's RDY output is left open.

Divider
~~~~~~~

The core divider's trip is linear in the code, because its trim sits at the top:

   V_fall(c) = (VREF + Vos) (120 + 21.5 + c) / 120

A trim at the bottom of the I/O divider would follow a 1/B law instead, and its trip would bend
against the core's by 13.6-13.9 mV over codes 8-24, which no centring brings within the
``io_tracking`` row's ±6 mV (``doc/failures.rst``). The I/O divider is therefore trimmed at the
top too, with the same 1, 2, 4, 8 and 16 unit segments, the 16 lowest, so that its trip is

   V_fall,IO(c) = (VREF + Vos,IO) (69.5 + 71 2/3 + c) / 69.5

The bottom's 69.5 units set the code-16 trip at 2.80 / 1.625 of the core's (1.72297 against
1.72308), and the top and bottom together come within a third of a unit of the core's 141.5, so
the ratio of the two trips moves 0.04 % from code 0 to 31. The half is two unit stripes in
parallel, and each third is three.

The unit is a res_high_po stripe of w 0.69 and l 28 (13.7 kOhm at tt, 27 C), longer than the core
divider's l 19, so that the whole string draws at most 2.5 uA at 3.6 V at every corner. Its lowest
resistance is at ff with res low and -40 C (11.56 kOhm, a scratch op of one stripe), where code 0
draws 2.21 uA (``tracking`` bench).

Each segment is shorted by a 5 V PMOS (two fingers of W 10, L 0.5) with its source and n-well at
the segment's top, as in the core divider. Its gate swings between 0 and VDDIO, driven by an
up-shifter from TRIM[k] (a VCCD inverter and a cross-coupled pair on VDDIO whose W 0.42 L 2 loads
lose to the W 2 inputs at VCCD 1.5 V, ss, -40 C). The shifters flip in under 20 ns at every corner
with VDDIO 2.7 and 3.6 V and VCCD 1.5 and 1.95 V, and draw only leakage, 1.4 nA at ff, 125 C
(scratch transient of one shifter with its switch's gate as load). A closed switch has 0.34-0.51 kOhm (0.025-0.037 of a
unit) at ss -40 C to ff 125 C with VDDIO at its trip, against 0.33-0.42 kOhm (0.035-0.045 of the
core's unit) for the core's switches at their trip, so the two dividers' small code-dependent
steps also match. Since the gate drive comes from VDDIO, the core rail's level does not reach the
ratio.

VREF hold
~~~~~~~~~

In the good state the I/O comparator's VREF-side input carries the whole tail current, and its
gate couples the tail node's VDDA ripple into VREF, which is R2's 115 kOhm against the hold MIM.
The worst rejection lies near that corner (about 150 kHz), and at ss_cold the tail has the least
headroom. With the I/O comparator on VREF and the 8 pF hold, ``psrr_ref`` fell from 33.98 dB (the
monitor without the I/O channel) to 32.92 dB at ss_cold, 125 C, and with VDDIO at 2.5 V (the I/O
comparator not good) it reads 33.63 dB. More hold capacitance wins the rejection back but slows
VREF's start-up, the row with the thinnest margin. At ss_cold, 125 C, the worst point of both rows
(``psrr`` and ``startup`` benches run alone at that corner on the working tree before commit
79c44ae, the four drawn blocks extracted, the I/O divider a schematic),
with the added capacitance as a 15-unit, 0.2-0.4 us filter into the I/O comparator or as a larger
hold:

==================  ===================  ===============================
added on VREF       psrr_ref (>= 33 dB)  VREF within 1 % (<= 20 us)
==================  ===================  ===============================
none (8 pF)         32.92 dB             17.84 us
filter, 0.5 pF      33.22 dB             18.27 us
filter, 1 pF        33.51 dB             18.72 us
filter, 1.5 pF      33.79 dB             19.20 us
filter, 2 pF        34.03 dB             19.73 us
hold 9 pF           33.43 dB             18.49 us
hold 10 pF          33.92 dB             19.17 us
==================  ===================  ===============================

The filter's 205 kOhm is too small against its MIM at 150 kHz to keep the comparator's coupling
off VREF, so what the filter wins is its capacitance, and in the monitor it biased the I/O
comparator by its own kickback on the small MIM (the I/O trip 1.5-1.9 mV below 2.80 / 1.625 of the
core's at tt, against 0.4 mV without it). The hold is therefore 9 pF.

Tracking
~~~~~~~~

The ``tracking`` bench runs both dividers in DC, each on its own rail at its own trip (the core's
at 1.62 V, the I/O divider's at 2.80 V), with the core rail that feeds the shifters at 1.5 and
1.95 V. At each code it prints the I/O trip for the reference and offset that put the core's trip
at 1.625 V, minus 2.80 V. Over codes 8-24 that error is -1.0 to +0.3 mV at the three corners and
-40 and 125 C, and it does not change between the two core rails (schematic, and the same with the
I/O divider drawn).

Budget of the I/O trip after the core's trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core's terms scale by 1.72 at the I/O rail where they are relative. The quantisation of the
search (0 to +11 mV at the core rail) is common to both channels and reaches the I/O trip as 0 to
+19 mV, centred by the code-16 placement. The comparators' offsets are not common: the I/O trip
carries its own comparator's offset less the core's, which the trim removed, about 2.26 times the
difference at the tap. The mismatch runs decide this term, because it is the one that only
sampling shows. The tracking error above is under 1 mV.

In the CI run of commit 79c44ae (five blocks extracted) the two comparators' offsets at the tap
have 1.69 and 1.79 mV of sigma and their difference 2.33 mV (``model_mc``, 30 samples), and the
I/O trip after the core's trim is -3.0 mV mean and 7.1 mV sigma from 2.80 V in the model
(-24.4 to +18.5 mV at 3 sigma). In the monitor's mismatch runs (tt, 20 samples each at -40 and
125 C, each with its own search) it lies at 2.7732-2.8096 V, and at the corners at
2.7850-2.8002 V, inside the row's 2.75-2.85 V with 23 mV left at the low end.

With every leaf drawn and extracted (CI run of 0887777) the offsets have 1.43 and 1.86 mV of sigma
and their difference 2.44 mV, the model's I/O trip after the core's trim is -1.9 mV mean and
6.9 mV sigma (-22.6 to +18.7 mV at 3 sigma), and the monitor's I/O trips lie at 2.7709-2.8115 V
in the mismatch runs and at 2.7846-2.8002 V at the corners, with 20.9 mV left at the low end.
In the CI run of a03b4ae, with the error amplifier, the reference string and the start-up as
their schematics in the monitor, the mismatch draws differ again (every finger draws its own
mismatch): the difference of the offsets has 2.73 mV of sigma, and the mismatch runs' I/O trips
lie at 2.7603-2.8064 V, 10.3 mV above the row's low end.

Core channel before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The I/O channel must leave the core channel where it was. At tt, 27 C, VDDA 3.3 V, before (CI run
of commit 01336c2, four blocks extracted, no I/O channel) and after (CI run of commit 79c44ae,
five blocks extracted):

=====================================  ==========  ==========
figure                                 before      after
=====================================  ==========  ==========
falling trip (monitor)                 1.6249 V    1.6244 V
hysteresis (monitor)                   28.86 mV    29.74 mV
trip delay, 20 mV overdrive (delay)    0.410 us    0.403 us
output correct after the ramp (ramp)   8.77 us     8.92 us
=====================================  ==========  ==========

The trip and hysteresis move by two and three steps of the bisection's 0.24 and 0.29 mV grids. The
shift comes from the joint decisions, in which the I/O comparator flips in the same steps as the
core's and kicks the shared VREF: a scratch monitor run with the I/O rail parked at 3.3 V through
every decision, on the same netlist, gave 1.6249 V and 28.86 mV again. The delay and the ramp's
settling move by less than 4 %, from the second comparator's load on VREF and READY and the
9 pF hold.

Budgets
-------

After one trim at 27 C the falling trip must stay within ±30 mV of 1.62 V over VDDA, temperature
and mismatch. We split that window and the other limits as follows.

==================================  ============================================================
term                                budget
==================================  ============================================================
trim step                           8.7-11.3 mV with switch resistance, ~10.3 mV nominal
trip after the search               the search ends above 1.62 V, 1.620-1.632 V at 27 C
trim reach about code 16            16 steps down and 15 up
mirror current mismatch             0.35 % sigma against 1 %, which moves VREF by ~6 mV
amplifier input offset              0.69 mV sigma a follower, 0.57 mV for the pair, ~0.15 mV
                                    from the load
comparator offset before trim       1.8 mV sigma at the rail, drift within 0.35 mV
divider switches                    0.2-0.6 mV of trip each, under 0.1 mV of drift each
hysteresis                          ~29 mV at the rail against 20-40 mV
trip delay                          0.6 us for the comparator out of 1 us at the rail
VDDA ripple                         at most 3 mV of trip per 100 mV of ripple, 33 dB at VREF
                                    through the 1.31 divider
fast VDDA steps                     ~12 mV at the rail for ~0.3 us (ff, 125 C, 100 ns step)
divider current at code 0           1.85 uA at res low, -40 C and 1.95 V, against 2.0 uA
==================================  ============================================================

The quantisation of the search sits above 1.62 V, and the reference's bow, which peaks near
50 C, pulls both temperature ends down. A result one code off passes the search's final check,
and the trim step above already covers it.

Model
-----

The model (``model/equations.py``) gives the trip and its error terms as the datasheet states
them, one function a quantity. Its parameters come from block runs that the model bench
(``benches/model.py``) makes at the same corner, through the corner's header and the netlist
with the drawn blocks extracted. No parameter is typed in, except in ``model/typical.py``, which
keeps the tt figures of that bench for the logic's testbench.

Equations
~~~~~~~~~

The divider puts 120 units below the tap and 21.5 fixed units above it, and bit k of the code
adds 2^k units in series. Every bit that is not set closes one switch, so

   ratio(code) = 120 Ru / (120 Ru + (21.5 + code) Ru + n_closed Rsw)

and the falling trip at the rail is

   V_fall = (VREF + Vos) / ratio(code)

with Vos the comparator's falling threshold at the tap minus VREF. The hysteresis at the rail is
the tap's hysteresis over the ratio. A switch's resistance depends on the rail, so the bench
measures the ratio against the rail at every code and the model solves V = (VREF + Vos) /
ratio(V) on that curve by fixed-point iteration. The untrimmed error is the trip at code 16
minus 1.62 V, and the code that a trim would choose is the lowest code whose falling trip is at
or above 1.62 V, pinned at 0 or 31 when the range runs out. Reference drift is the box method
over -40 to 125 C.

Block runs
~~~~~~~~~~

- Bandgap: the whole monitor at code 16, a transient from zero on a 10 us VDDA ramp at each of
  12 temperatures from -40 to 125 C (a DC sweep of temperature can land on the core's
  zero-current state). VREF is the mean of the last 5 us.
- Divider: ``trim_divider`` with its switches driven by sc_hd buffers on the rail, a DC sweep
  of the rail from 1.30 to 2.30 V in 5 mV steps at each code. The span is wide so that an
  untrimmed trip far outside the trim's reach is still a figure.
- Comparator: the bandgap blocks, the comparator and the down-shifter as in the top level, with
  the tap driven through 28.5 divider units, its real source impedance. The falling and rising
  thresholds are found by bisection of the tap, each decision taken 8 us after a reset to the
  opposite state, as in the monitor bench.
- Transistors: the whole monitor at code 16, its falling trip found by bisection of the rail to
  0.4 mV. The model's trip at code 16 minus this one is ``model.trip_error_mv``.

The model bench at the three corners (drawn blocks extracted, VDDA and temperature of the corner)
gave, in the CI run of commit 01336c2:

=========  ==========  ===========  ==============  ============  ===========  ===========
corner     VREF (V)    Vos (mV)     model trip (V)  error (mV)    drift        model minus
                                                                  (ppm/C)      transistors
=========  ==========  ===========  ==============  ============  ===========  ===========
tt         1.2375      -0.062       1.6254          +5.4          31.5         +0.547 mV
ss_cold    1.2324      -1.687       1.6165          -3.5          29.7         -1.751 mV
ff_hot     1.2365      -0.147       1.6240          +4.0          33.4         +0.904 mV
=========  ==========  ===========  ==============  ============  ===========  ===========

The offset at ss_cold is mostly a bias of the 8 us decision window on the drawn comparator's
slower decisions near its threshold (``doc/failures.rst``). With a 24 us window the same corner
reads +0.09 mV.

The model bench on a copy with R1 one unit short (the planted fault) gave an untrimmed error of
+264.6 mV at tt and +351.3 mV at ff_hot, outside the trim's reach, while the model still agreed
with the transistors within 0.24 mV (``signoff sim`` of the model bench at each corner, scratch
copies).

The mismatch bench (``model_mc``) runs the bandgap at the corner's temperature, the divider and
the comparator for one fixed-seed sample and prints the untrimmed error.

Noise
~~~~~

The noise figures are estimates from ``.noise``, since ngspice's devices make no noise in a
transient. We hold PRESET high, which turns the comparator's hysteresis current off and leaves
stage 1 one balanced operating point. A DC sweep of the rail finds the rail at which stage 1
sits midway, and two noise analyses run there (1 Hz to 100 MHz, 10 points a decade, no KLU):

- from the rail to stage 1's output, whose input-referred density is the whole trip noise at
  the rail (divider, comparator and reference)
- at VREF, from VDDA, whose output density is the reference's own noise

Both are integrated up to stage 1's -3 dB frequency, taken from the rail-to-stage-1 gain. The
comparator's share at the tap is what remains of the trip noise at the tap after the reference's
share, the two taken as uncorrelated. Poly resistors show their thermal noise in these runs.
The figures below are from the model bench in the CI run of commit 01336c2.

=========  ==============  ===================  ===================  ============  ==============
corner     bandwidth       trip noise at the    comparator at the    reference     wrong decision
           (kHz)           rail (uV rms)        tap (uV rms)         (uV rms)      at 1 mV
=========  ==============  ===================  ===================  ============  ==============
tt         93              270                  62                   196           1.1e-4
ss_cold    75              241                  53                   176           1.6e-5
ff_hot     139             327                  80                   236           1.1e-3
=========  ==============  ===================  ===================  ============  ==============

The reference's flicker noise dominates. Integrated from 1 Hz, most of it is slower than a
whole search (about 130 us), so within one search it acts as an offset rather than as noise
between decisions, and the figures overstate the decision noise. A decision 1 mV from its
boundary reads the wrong way with a chance of at most 0.11 %, and the search's final check
trials lie a step (about 10 mV) or more away from it.

Trim logic
----------

The trim logic (``rtl/trim_ctrl.sv``) finds the trim code of khatrip's falling trip by a binary
search. It sits on the core rail VCCD in sky130_fd_sc_hd cells and runs once, at 27 C with the
rail held at 1.62 V. It keeps nothing of its own after the search. The integrator stores the
result (fuses) and drives it back on ``code_in``.

Operating code
~~~~~~~~~~~~~~

We take the operating code through a combinational mux, ``trim = trim_en ? search : code_in``,
so the code in use needs no flop and survives every reset and rail collapse (DR-6). ``trim_en``
is tied low in the product. PRESET is ``trim_en`` AND the preset flop, so it is low whenever
``trim_en`` is low, whatever the flops hold after power-up (DR-5).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - up to 2 MHz
   * - ``rst_n``
     - in
     - reset, active low, asserted asynchronously and released synchronously by the
       integrator's reset logic
   * - ``trim_en``
     - in
     - level, tied low in the product
   * - ``start``
     - in
     - synchronous; a start held high runs one search, and a new one needs start low, then high
   * - ``code_in[4:0]``
     - in
     - the stored code, static
   * - ``bod``
     - in
     - the monitor's BOD, asynchronous (two-flop synchroniser)
   * - ``rdy``
     - in
     - the monitor's RDY, asynchronous (two-flop synchroniser)
   * - ``trim[4:0]``
     - out
     - TRIM of the monitor
   * - ``preset``
     - out
     - PRESET of the monitor
   * - ``done``
     - out
     - the search has ended
   * - ``err``
     - out
     - the result is pinned or failed its check, or RDY fell during the search

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Rule
   * - ``PRESET_CYCLES``
     - 8
     - PRESET high for 8 us or more (8 at 1 MHz)
   * - ``DECISION_CYCLES``
     - 8
     - decision window of 8 us or more after PRESET falls (8 at 1 MHz, 16 at 2 MHz)

Search
~~~~~~

A search starts only with ``trim_en``, ``start`` and the synchronised RDY high (DR-7). Each
trial sets the trial code, raises PRESET for ``PRESET_CYCLES`` (the comparator is forced to
rail-good and BOD is high meanwhile), drops it, waits the decision window and samples the
synchronised BOD. BOD high means that the trial's falling trip is above the 1.62 V rail.

The search runs in four steps:

1. Successive approximation, MSB first, of the highest code with BOD low. The bit under trial
   is kept when BOD is low.
2. Code 0 is never a trial of step 1, so when step 1 ends at 0 we run one more trial at code 0.
   BOD high there means that even code 0 trips at 1.62 V, and the result pins at 0 with err.
   BOD low gives result 1.
3. Otherwise the result is the highest BOD-low code plus one, saturating at 31. This is the
   lowest code whose falling trip is at or above 1.62 V (DR-2), so the quantisation sits above
   the rail. When step 1 ends at 31, no code reaches 1.62 V and the result pins at 31.
4. A final check guards against decision noise at a marginal code. A trial at result + 1 must
   trip (BOD high) and a trial at result - 2 must not. Both lie a step or more from the
   boundary, where the decision noise of about 1 mV rms cannot flip them. The upper trial is
   skipped when result + 1 is above 31 and the lower one when result - 2 is below 0.

The check catches a result two or more codes off. A result one code off passes, which is the
quantisation that the trip budget already carries. We chose result + 1 and result - 2 rather
than a repeat of the last decision because a repeat at a marginal code flags good parts (about
one in six, SR-3).

Ending a search
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Event
     - done
     - err
     - TRIM with trim_en high
   * - search ends, check passed
     - 1
     - 0
     - result
   * - check failed
     - 1
     - 1
     - result
   * - result 0, or result 31 reached or saturated
     - 1
     - 1
     - result
   * - synchronised RDY falls during the search
     - 1
     - 1
     - last trial
   * - ``trim_en`` falls during the search
     - 0
     - 0
     - ``code_in``

A pinned result raises err because at either end of the range one check trial cannot run, and
the part is out of the trim's reach or on its edge. RDY falling stops the search at once. done
and err hold until the next search starts or ``rst_n`` is asserted.

Timing
~~~~~~

The comparator needs a decision window of at least 8 us after PRESET falls. ``DECISION_CYCLES``
counts it in clock cycles, and the two synchroniser stages of BOD come on top, so the BOD value
that is sampled left the comparator at least ``DECISION_CYCLES`` clock periods after PRESET
fell. The default of 8 suits the 1 MHz clock of the benches; at 2 MHz it must be 16.

PRESET must outlast the comparator's recovery from the not-good state that the previous trial
left. PRESET switches the hysteresis current off, and stage 1 settles slowly near balance. With
2 us of PRESET the decision read a trip up to 2 mV above the falling trip, and the search chose
a code one step low. With 8 us the decision's threshold and the falling trip agree within
0.4 mV (tt, 27 C, schematic). ``PRESET_CYCLES`` therefore counts at least 8 us.

One trial takes ``PRESET_CYCLES + DECISION_CYCLES + 2`` clock cycles (18 us at 1 MHz). A search
has at most seven trials (five bits and two checks, or five bits, the code-0 trial and the upper
check) and ends about 127 us after start at 1 MHz.

Integration rule
~~~~~~~~~~~~~~~~

``rst_n``, ``trim_en``, ``start`` and ``clk`` must not depend on BOD, and the die must mask BOD
from its reset while ``trim_en`` is high (SR-2). Every PRESET drives BOD high, and so does every
trial whose trip is above the rail, so a reset taken from BOD restarts the search over and over
and it never finishes. The logic bench shows this hazard in its case
``bod_reset_never_finishes``: with ``rst_n`` driven from BOD the search restarted 200 times in
2000 cycles and never raised done.

Verification
~~~~~~~~~~~~

The logic bench (``benches/logic.py``) runs the self-checking testbench ``tb/trim_ctrl_tb.sv``
in Icarus. Its stand-in of the monitor reads each case's 32 falling trips from a table that the
bench writes from the model at typical parameters (``model/typical.py``). A case that needs the
boundary elsewhere shifts the model's comparator threshold until the boundary lands where the
case needs it, and the expected code and err come from ``trim_code`` of the same table. The
cases are:

- boundaries at codes 0, 1, 2, 15, 16, 17, 29, 30 and 31, with the rail midway between two trips
- a trip exactly on the rail at codes 0, 9, 16 and 31, and 1 uV below or above it
- pinned low (every code trips) and pinned high (none does)
- a marginal code 0.2 mV from the rail that decides at random (the result is that code or the
  next one, with err low)
- one wrong decision at each of the seven trials (the result is within one code, or err rises)
- RDY low at start, RDY lost during a PRESET and during a decision window (done and err
  within four cycles), ``trim_en`` low, ``trim_en`` falling mid-search, ``code_in`` on TRIM
  after a search, reset mid-search
- ``rst_n`` driven from BOD, which must never finish within 2000 cycles

Throughout, a monitor checks that PRESET is low and TRIM equals ``code_in`` whenever ``trim_en``
is low. The reset test (``tb/trim_ctrl_reset_tb.sv``) starts two instances with every flop
unknown, one with ``trim_en`` low and one with it high, and counts unknown outputs from the
asynchronous assert through 8 cycles of reset and 400 cycles after release.
