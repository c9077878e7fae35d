.subckt startup VDDA VSS VBP VREF KICK READY

* LEAKER
XMLK KICK S VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=1.8 as=0.9 pd=5.8 ps=2.9  $ ~20 uA at VSG 2 V

* S PULL-UP
XMSUA S VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=15 ad=1.8 as=3.6 pd=4.9 ps=9.8  $ core copy, 2 uA in two fingers
XMSUB S VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=15 ad=1.8 as=3.6 pd=4.9 ps=9.8

* S PULL-DOWN
* One long NMOS diode and a resistor are used, because a stack of 5 V diodes floors S near 2 V,
* out of the leaker's reach at VDDA 3.0 V and -40 C.
XRSD1 S   SD1 VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ 1.1 MOhm in four
XRSD2 SD1 SD2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSD3 SD2 SD3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSD4 SD3 SD  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMSD3 SD  SD  SN2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.9 as=0.45 pd=3.8 ps=1.9  $ W 1 L 60 in three
XMSD2 SN2 SD  SN1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.45 as=0.45 pd=1.9 ps=1.9
XMSD1 SN1 SD  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.45 as=0.9 pd=1.9 ps=3.8

* S DETECTOR
XMI1P SB S VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.9 as=0.45 pd=3.8 ps=1.9  $ long, low shoot-through
XMI1N SB S VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.9 as=0.45 pd=3.8 ps=1.9

* VBP PULL-DOWN WHILE S IS LOW
* The MIMs and mirror gates on VBP drag it up with the VDDA ramp faster than the amplifier's
* tail can pull it down, so this pulls VBP down until S rises. A stronger one overshoots VREF.
XMKV2 VBP SB KV1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=20 ad=2.7 as=1.35 pd=7.8 ps=3.9  $ W 3 L 40, ~6 uA
XMKV1 KV1 SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=20 ad=1.35 as=2.7 pd=3.9 ps=7.8

* HEADROOM REPLICA
* a copy of the comparator's input device that starves first as VDDA falls
XMRCA H  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=3 L=15 ad=1.35 as=1.35 pd=3.9 ps=3.9  $ 1.5 uA in two fingers, the comparator tail's density
XMRCB H  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=3 L=15 ad=1.35 as=2.7 pd=3.9 ps=7.8
XRRS1 H   HR1 VSS sky130_fd_pr__res_high_po w=1 l=60.4  $ 2 x 20 kOhm, 60 mV
XRRS2 HR1 HS  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XMRIA HD VREF HS H sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=4.5 as=9 pd=10.9 ps=21.8  $ the comparator's input in its four fingers, own well
XMRIB HD VREF HS H sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMRIC HD VREF HS H sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMRID HD VREF HS H sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=4.5 as=9 pd=10.9 ps=21.8
XMRN HD HD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=1.8 as=0.9 pd=5.8 ps=2.9
XMRM Y  HD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=1.8 as=0.9 pd=5.8 ps=2.9
XMRP Y  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=3 L=15 ad=2.7 as=1.35 pd=7.8 ps=3.9  $ 0.75 uA, half the replica's

* EN = NOT (SB OR Y)
XMN1P EN1 SB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.9 as=0.9 pd=2.9 ps=2.9
XMN2P EN  Y  EN1  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=1.8 as=0.9 pd=5.8 ps=2.9
XMN1N EN  SB VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.45 as=0.45 pd=1.9 ps=1.9
XMN2N EN  Y  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.45 as=0.45 pd=1.9 ps=1.9
* ENB = NOT EN
XMI2P ENB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.9 as=0.45 pd=3.8 ps=1.9
XMI2N ENB EN VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.9 as=0.45 pd=3.8 ps=1.9

* DELAY
XMDC D VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=15 ad=1.8 as=1.8 pd=5.8 ps=5.8  $ 0.5 uA at 27 C, PTAT
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF, ~8 us at tt
XMDIS D ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=1.8 as=1.8 pd=5.8 ps=5.8  $ empties D in < 50 ns

* DETECTOR
* The threshold is kept near VDDA/2, flat in temperature. A threshold near Vth_n fell at 125 C
* while the PTAT charge current rose, and READY came before VREF had settled.
XMI3P RB D VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=3 L=4 ad=2.7 as=2.7 pd=7.8 ps=7.8  $ 3x the NMOS, L 4 against shoot-through
XMI3N RB D VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.9 as=0.45 pd=3.8 ps=1.9

* OUTPUT
XMI4P READY RB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1.8 as=1.8 pd=5.8 ps=5.8
XMI4N READY RB VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.9 as=0.45 pd=3.8 ps=1.9
.ends startup
