* comparator: khatrip's rail comparator, two continuous-time stages on VDDA, PTAT-biased from
* VBP copies. Good (GOOD_A high) while VTAP is above VREF; trips when VTAP falls below VREF.
*
* Why this topology: the inputs sit at 1.2 V, so a PMOS pair, each device in its own n-well at
* its source, leaves the tail copy its headroom down to VDDA = 2.7 V at ss, -40 C (VSG ~1.23 V at
* 50 nA/um, L = 4, gm/ID tables; T = 2.30 V at VDDA 2.7 V in the scratch run).
* Hysteresis (DR-3) is a resistor ratio times VREF: in the not-good state a PMOS M3 with its gate
* at 0 V sinks the current I_H = (V(S2) - V(X)) / R_H from the VREF side's source node S2,
* where V(S2) = VREF + VSG(M2) and V(X) = VSG(M3), so I_H ~ VREF / R_H (the two VSGs cancel to a
* density ratio term, ~7%, nearly flat). The extra drop I_H * R_S in the VREF side's source
* resistor moves the threshold up by R_S / R_H * VREF (~21.5 mV at the input, ~29 mV at the
* rail). In the good state M3 is off, so the falling trip carries no hysteresis term at all and
* the hysteresis's drift does not reach the falling trip.
* Stage 1: PMOS pair, R_S source resistors, NMOS mirror load -> O1 (high = good).
* Stage 2: weak CMOS inverter O1 -> O2 (O2 low = good).
* PRESET (0 / VCCD) forces the hysteresis state to rail-good (M3 off), so the next decision
* after PRESET falls is a falling one. GOOD_A = good AND READY AND NOT PRESET (DR-5) is a ratioed
* NOR whose only pull-up is a VBP copy: with no bias (starved or unpowered) GOOD_A stays low;
* a small bleed on stage 1's output holds the state at not good while VDDA rises.
* Scratch runs (build/work_comparator, comparator and level_down with res_high_po dividers for
* VREF and VTAP): hysteresis 29.3-30.3 mV at the rail, tt/ss/ff at -40/27/125 C; input offset
* sigma 1.8 mV (30 fixed seeds, tt), its drift 27 C to -40 or 125 C within 0.35 mV at the rail.
* Junction areas: W x 0.5 um diffusion each side (ad = as = 0.5 W, pd = ps = 2 (W + 0.5)).
* Bias copies: core unit W = 20 L = 15 at 5 uA (PTAT); copies scale W at L = 15.
* Gate area on VBP: 16x15 + 4x15 + 4x15 + 0.6x15 = 369 um2.
.subckt comparator VDDA VSS VBP VTAP VREF PRESET READY GOOD_A
*
* ---- stage 1 --------------------------------------------------------------------------------
* tail copy: 4 uA at 27 C (0.8 core unit, 3.1 uA at -40 C), L = 15 as the core mirror; the
* hysteresis current (~2 uA) comes out of it in the not-good state
XMPT  T    VBP  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=15 ad=8 as=8 pd=33 ps=33
* source resistors R_S, 10 kOhm each (w 1 um, 325 Ohm/sq + 0.3 kOhm head): hysteresis =
* R_S * I_H; gm R_S ~0.5 keeps the pair's transconductance for the trip delay
XRS1  T    S1   VSS  sky130_fd_pr__res_high_po w=1 l=29.6
XRS2  T    S2   VSS  sky130_fd_pr__res_high_po w=1 l=29.6
* input pair, weak inversion (2 uA, 50 nA/um, gm/ID ~16 /V); each in its own n-well at its
* source: no body term, which would add (n - 1) I_H R_S to the hysteresis (+10 mV at tt);
* W L = 160 um2: sigma Vth 12 mV um / sqrt(160) = 0.95 mV each, 1.3 mV for the pair, 1.8 mV
* at the rail before trim (DR-9); larger gates kick VREF and VTAP harder (W = 80: VREF -11 mV
* on a 37 mV VTAP step at ss -40 C, through 100 kOhm and 1 pF)
XM1   D1   VTAP S1   S1   sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=20 as=20 pd=81 ps=81
XM2   O1   VREF S2   S2   sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=20 as=20 pd=81 ps=81
* mirror load, strong inversion (1 uA/um at L = 8, gm/ID ~6 against the pair's ~16) so its
* Vth mismatch (8 mV um / sqrt(16) = 2 mV) reaches the input at ~0.35x; small, since O1's
* capacitance (swing ~1 V on ~0.3 uA of imbalance) sets the trip delay
XMN1  D1   D1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
XMN2  O1   D1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
* start-up bleed: equal ~150 nA sinks on O1 and on D1 (a 0.03-unit VBP copy into a 1:1:1
* NMOS mirror). While VDDA rises the pair's wells (at S1, S2) ramp with T and their drain
* junctions (~40 fF) drag O1 up by ~50 nA before the mirror's gates (D1) have charged; the sink
* on O1 holds the state at not good. The equal sink on D1 is mirrored into O1's other side, so
* at balance (I_M1 = I_M2 ~ 1 uA) the two cancel: offset only from their mismatch
* (8 mV um / sqrt(8.4) = 2.8 mV of Vth, ~4% of 150 nA = 6 nA, 0.2 mV at the input)
XMPB  BB   VBP  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.6 L=15 ad=0.3 as=0.3 pd=2.2 ps=2.2
XMNB1 BB   BB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNB2 O1   BB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNB3 D1   BB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
*
* ---- hysteresis -----------------------------------------------------------------------------
* R_H from S2 to X: I_H ~ VREF / R_H ~2 uA; R_S / R_H sets the hysteresis (~21.5 mV at the
* input, 29 mV at the rail); four series segments of the same 1 um width as R_S
XRH1  S2   H1   VSS  sky130_fd_pr__res_high_po w=1 l=397.3
XRH2  H1   H2   VSS  sky130_fd_pr__res_high_po w=1 l=397.3
XRH3  H2   H3   VSS  sky130_fd_pr__res_high_po w=1 l=397.3
XRH4  H3   X    VSS  sky130_fd_pr__res_high_po w=1 l=397.3
* hysteresis switch and VSG replica: gate at G (0 V when not good, VDDA when good: off);
* own n-well at its source; 0.1 uA/um, ~8x the pair's density in that state: VSG(M3) -
* VSG(M2) ~ n UT ln 8 ~ 80 mV (7% of I_H, +-2% over -40..125 C); sigma 1.3 mV (0.1% of I_H)
XM3   VSS  G    X    X    sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 ad=10 as=10 pd=41 ps=41
*
* ---- stage 2 --------------------------------------------------------------------------------
* A CMOS inverter on O1 with a weak, long PMOS. Its PMOS gate sits at O1 (~0 V when stage 1 is
* starved or not good), so at power-up it holds O2 high (not good) with VSG = VDDA, ahead of
* the VBP-copy pull-up of Y, which sees only VDDA - VBP (a current-source load here lost that
* race at VDDA ~1.5 V). O1 swings 0.05 V (not good) to ~VTAP + VSG ~2.2 V (good); the
* inverter switches near 1.4 V, so a falling trip moves O1 by only ~0.8 V; the imbalance
* current this needs at O1 is nA, < 0.1 mV at the input.
* NMOS: 4 um2 (~12 fF on O1), on in the good state with VGS ~2.2 V
XMN3  O2   O1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.5 as=0.5 pd=3 ps=3
* PMOS: W/L = 0.42 / 10, a few uA at VSG 2.5 V (estimate: O2 rises 1 V on ~20 fF in ~10 ns); in
* the good state VSG = VDDA - O1 = 0.9-1.4 V, so it leaks < 1 uA (estimate) at ff 125 C, 3.6 V
XMP2  O2   O1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=10 ad=0.21 as=0.21 pd=1.84 ps=1.84
* weak pull-down on PRESET (DR-5): longest NMOS (L = 20, the kit's limit), gate at VDDA,
* ~1 uA from a 1.8 V driver
XMNPD PRESET VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
*
* ---- logic on VDDA --------------------------------------------------------------------------
* PRB = NOT PRESET on VDDA, ratioed: PRESET (0 / VCCD, too low to switch a VDDA PMOS) drives
* only an NMOS (VGS 1.5 V at ss -40 C sinks > 10x the pull-up); the pull-up is a 1 uA VBP copy
* that draws current only while PRESET is high
XMPPR PRB  VBP  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=15 ad=2 as=2 pd=9 ps=9
XMNPR PRB  PRESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
* G = NAND(O2, PRB): high = rail-good state, M3 off (no hysteresis term: a falling decision).
* PRESET high forces G high, so the state is rail-good while O2 still follows VTAP - VREF;
* when PRESET falls O2 is already settled, so GOOD_A cannot glitch high on a rail below trip.
* G drives M3's gate (80 um2, ~0.2 pF) in a few ns
XMPG1 G    O2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMPG2 G    PRB  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNG1 G    O2   NG   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNG2 NG   PRB  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
* INV2: RB = NOT READY
XMPI2 RB   READY VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNI2 RB   READY VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
* ratioed NOR Y = NOT (O2 OR RB OR PRESET): pull-up a 1 uA VBP copy (no bias: Y low),
* pull-downs minimum NMOS (each sinks > 10x 1 uA; PRESET's at VGS = VCCD)
XMPY  Y    VBP  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=15 ad=2 as=2 pd=9 ps=9
XMNY1 Y    O2   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNY2 Y    RB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNY3 Y    PRESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
* two inverters square up Y's slow rise and drive GOOD_A (~8 fF wire and the down-shifter)
XMPI3 Y1   Y    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNI3 Y1   Y    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMPI4 GOOD_A Y1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMNI4 GOOD_A Y1 VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
*
* estimated wire loads inside the block (~50-100 um of metal 1/2 each, minimum MIM ~5 fF)
XCW1  O1   VSS  sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCW2  O2   VSS  sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCW3  T    VSS  sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends comparator
