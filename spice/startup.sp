.subckt startup VDDA VSS VBP VREF KICK READY

* LEAKER
XMLK KICK S VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=1 as=1 pd=5 ps=5  $ ~20 uA at VSG 2 V

* S PULL-UP
XMSU S VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=15 ad=4 as=4 pd=17 ps=17  $ core copy, 2 uA

* S PULL-DOWN
* One long NMOS diode and a resistor are used, because a stack of 5 V diodes floors S near 2 V,
* out of the leaker's reach at VDDA 3.0 V and -40 C.
XRSD1 S   SD1 VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ 1.1 MOhm in four
XRSD2 SD1 SD2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSD3 SD2 SD3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSD4 SD3 SD  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMSD3 SD  SD  SN2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.5 as=0.5 pd=3 ps=3  $ W 1 L 60 in three
XMSD2 SN2 SD  SN1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.5 as=0.5 pd=3 ps=3
XMSD1 SN1 SD  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.5 as=0.5 pd=3 ps=3

* S DETECTOR
XMI1P SB S VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.5 as=0.5 pd=3 ps=3  $ long, low shoot-through
XMI1N SB S VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.5 as=0.5 pd=3 ps=3

* VBP PULL-DOWN WHILE S IS LOW
* The MIMs and mirror gates on VBP drag it up with the VDDA ramp faster than the amplifier's
* tail can pull it down, so this pulls VBP down until S rises. A stronger one overshoots VREF.
XMKV2 VBP SB KV1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=20 ad=1.5 as=1.5 pd=7 ps=7  $ W 3 L 40, ~6 uA
XMKV1 KV1 SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=20 ad=1.5 as=1.5 pd=7 ps=7

* HEADROOM REPLICA
* a copy of the comparator's input device that starves first as VDDA falls
XMRC H  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=15 ad=3 as=3 pd=13 ps=13  $ 1.5 uA, the comparator tail's density
XRRS1 H   HR1 VSS sky130_fd_pr__res_high_po w=1 l=60.4  $ 2 x 20 kOhm, 60 mV
XRRS2 HR1 HS  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XMRI HD VREF HS H sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=20 as=20 pd=81 ps=81  $ the comparator's input, own well
XMRN HD HD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=1 as=1 pd=5 ps=5
XMRM Y  HD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=1 as=1 pd=5 ps=5
XMRP Y  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=3 L=15 ad=1.5 as=1.5 pd=7 ps=7  $ 0.75 uA, half the replica's

* EN = NOT (SB OR Y)
XMN1P EN1 SB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=1 as=1 pd=5 ps=5
XMN2P EN  Y  EN1  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=1 as=1 pd=5 ps=5
XMN1N EN  SB VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMN2N EN  Y  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
* ENB = NOT EN
XMI2P ENB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMI2N ENB EN VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3

* DELAY
XMDC D VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=15 ad=1 as=1 pd=5 ps=5  $ 0.5 uA at 27 C, PTAT
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF, ~8 us at tt
XMDIS D ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=1 as=1 pd=5 ps=5  $ empties D in < 50 ns

* DETECTOR
* The threshold is kept near VDDA/2, flat in temperature. A threshold near Vth_n fell at 125 C
* while the PTAT charge current rose, and READY came before VREF had settled.
XMI3P RB D VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=3 L=4 ad=1.5 as=1.5 pd=7 ps=7  $ 3x the NMOS, L 4 against shoot-through
XMI3N RB D VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.5 as=0.5 pd=3 ps=3

* OUTPUT
XMI4P READY RB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMI4N READY RB VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3

* WIRE LOADS
XCWS S VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6  $ ~5 fF, minimum MIM
XCWY Y VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends startup
