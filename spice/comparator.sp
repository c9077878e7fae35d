.subckt comparator_rh27 A B VSS
xh0 A n1 VSS sky130_fd_pr__res_high_po w=1 l=14.715  $ one drawn stripe, R_S's width
xh1 n1 n2 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh2 n2 n3 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh3 n3 n4 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh4 n4 n5 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh5 n5 n6 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh6 n6 n7 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh7 n7 n8 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh8 n8 n9 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh9 n9 n10 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh10 n10 n11 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh11 n11 n12 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh12 n12 n13 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh13 n13 n14 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh14 n14 n15 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh15 n15 n16 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh16 n16 n17 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh17 n17 n18 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh18 n18 n19 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh19 n19 n20 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh20 n20 n21 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh21 n21 n22 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh22 n22 n23 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh23 n23 n24 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh24 n24 n25 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh25 n25 n26 VSS sky130_fd_pr__res_high_po w=1 l=14.715
xh26 n26 B VSS sky130_fd_pr__res_high_po w=1 l=14.715
.ends comparator_rh27

.subckt comparator VDDA VSS VBP VTAP VREF PRESET READY GOOD_A

* STAGE 1
XMPT  T    VBP  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=15 ad=8 as=8 pd=33 ps=33  $ 4 uA tail, I_H included
* source resistors R_S
* each as its two drawn stripes, so that the heads count as in the layout
XRS1A T    RS1  VSS  sky130_fd_pr__res_high_po w=1 l=14.8  $ 10 kOhm a side, gm R_S ~0.5
XRS1B RS1  S1   VSS  sky130_fd_pr__res_high_po w=1 l=14.8
XRS2A T    RS2  VSS  sky130_fd_pr__res_high_po w=1 l=14.8
XRS2B RS2  S2   VSS  sky130_fd_pr__res_high_po w=1 l=14.8
* input pair
* Each device has its own n-well at its source. A shared well adds (n - 1) I_H R_S of body
* effect to the hysteresis.
XM1   D1   VTAP S1   S1   sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=20 as=20 pd=81 ps=81  $ 160 um2, weak inversion
XM2   O1   VREF S2   S2   sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=20 as=20 pd=81 ps=81
* mirror load
XMN1  D1   D1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5  $ small, O1 sets the delay
XMN2  O1   D1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5

* START-UP BLEED
* Equal ~150 nA sinks on O1 and D1 hold the state at not good while VDDA rises, because the
* wells drag O1 up before the mirror has charged. At balance the two sinks cancel.
XMPB  BB   VBP  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.6 L=15 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ 0.03 core unit
XMNB1 BB   BB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNB2 O1   BB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNB3 D1   BB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* HYSTERESIS
* I_H ~ VREF / R_H into the VREF side's R_S, only in the not-good state
XRH1  S2   H1   VSS  comparator_rh27  $ R_H as its 108 drawn stripes
XRH2  H1   H2   VSS  comparator_rh27
XRH3  H2   H3   VSS  comparator_rh27
XRH4  H3   X    VSS  comparator_rh27
XM3   VSS  G    X    X    sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 ad=10 as=10 pd=41 ps=41  $ switch and VSG replica, own well

* STAGE 2
* The PMOS gate is O1 itself, so O2 powers up high (not good) ahead of any VBP copy.
XMN3  O2   O1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.5 as=0.5 pd=3 ps=3  $ 4 um2 on O1
XMP2  O2   O1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=10 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ weak, < 1 uA when good

* PRESET PULL-DOWN
XMNPD PRESET VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ ~1 uA, longest NMOS

* PRB = NOT PRESET
* ratioed, since PRESET at VCCD cannot switch a VDDA PMOS
XMPPR PRB  VBP  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=15 ad=2 as=2 pd=9 ps=9  $ 1 uA core copy
XMNPR PRB  PRESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3

* G = NAND(O2, PRB)
* PRESET forces the rail-good state here and leaves O2 alone, so that GOOD_A cannot glitch high
* when PRESET falls on a rail below the trip.
XMPG1 G    O2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMPG2 G    PRB  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNG1 G    O2   NG   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNG2 NG   PRB  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3

* RB = NOT READY
XMPI2 RB   READY VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNI2 RB   READY VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3

* Y = NOR(O2, RB, PRESET)
* ratioed on a core-copy pull-up, so Y stays low with no bias
XMPY  Y    VBP  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=15 ad=2 as=2 pd=9 ps=9  $ 1 uA core copy
XMNY1 Y    O2   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNY2 Y    RB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNY3 Y    PRESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3

* GOOD_A DRIVERS
XMPI3 Y1   Y    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMNI3 Y1   Y    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMPI4 GOOD_A Y1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMNI4 GOOD_A Y1 VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends comparator
