* comparator: khatrip's rail comparator, two continuous-time stages on VDDA, PTAT-biased from
* VBP copies. Good (GOOD_A high) while VTAP is above VREF; trips when VTAP falls below VREF.
*
* Why this topology: the inputs sit at 1.2 V, so a PMOS pair (own n-well at its tail) leaves the
* tail copy ~0.25 V at VDDA = 2.7 V, ss, -40 C (VSG 1.19 V at 19 nA/um, gm/ID tables).
* Hysteresis (DR-3) is a resistor ratio times VREF: in the not-good state a PMOS M3 with its gate
* at 0 V sinks the current I_H = (V(S2) - V(X)) / R_H from the VREF side's source node S2,
* where V(S2) = VREF + VSG(M2) and V(X) = VSG(M3), so I_H ~ VREF / R_H (the two VSGs cancel to a
* density ratio term, ~4%, nearly flat). The extra drop I_H * R_S in the VREF side's source
* resistor moves the threshold up by R_S / R_H * VREF (~21.5 mV at the input, ~29 mV at the
* rail). In the good state M3 is off, so the falling trip carries no hysteresis term at all and
* the hysteresis's drift does not reach the falling trip.
* Stage 1: PMOS pair, R_S source resistors, NMOS mirror load -> O1 (high = good).
* Stage 2: NMOS common source O1 -> O2 on a VBP copy (O2 low = good).
* PRESET (0 / VCCD) pulls O2 low: state forced to rail-good, hysteresis off, so the next decision
* after PRESET falls is a falling one. GOOD_A = good AND READY AND NOT PRESET (DR-5) is a ratioed
* NOR whose only pull-up is a VBP copy: with no bias (starved or unpowered) GOOD_A stays low.
* Junction areas: W x 0.5 um diffusion each side (ad = as = 0.5 W, pd = ps = 2 (W + 0.5)).
* Bias copies: core unit W = 20 L = 15 at 5 uA (PTAT); copies scale W at L = 15.
* Gate area on VBP: 16x15 + 8x15 + 4x15 = 420 um2.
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
* mirror load, strong inversion (0.75 uA/um at L = 8, gm/ID ~6 against the pair's ~17) so its
* Vth mismatch (8 mV um / sqrt(16) = 2 mV) reaches the input at ~0.35x; small, since O1's
* capacitance (swing ~1 V on ~0.3 uA of imbalance) sets the trip delay
XMN1  D1   D1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
XMN2  O1   D1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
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
* common source, 2 uA; small gate (4 um2, ~12 fF on O1) and a switching VGS above the mirror's
* (~0.2 V), which shortens O1's falling swing; the systematic offset this needs is
* 0.2 V x g(O1) ~ 2 nA of imbalance, < 0.1 mV at the input
XMN3  O2   O1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.5 as=0.5 pd=3 ps=3
* stage 2 load: VBP copy, 2 uA at 27 C; O2 slews 1.5 V on ~20 fF in 15 ns
XMP2  O2   VBP  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=15 ad=4 as=4 pd=17 ps=17
* PRESET: forces O2 low (rail-good state, M3 off); VGS 1.5 V at ss -40 C sinks ~20x the 2 uA
XMNP  O2   PRESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=1 as=1 pd=5 ps=5
* weak pull-down on PRESET (DR-5): longest NMOS (L = 20, the kit's limit), gate at VDDA, ~1 uA from a 1.8 V driver
XMNPD PRESET VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
*
* ---- logic on VDDA --------------------------------------------------------------------------
* INV1: G = NOT O2 (high = good), drives M3's gate (~40 fF)
XMPI1 G    O2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNI1 G    O2   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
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
