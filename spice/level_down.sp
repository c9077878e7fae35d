.subckt level_down VCCD VSS GOOD_A READY BOD RDY

* INPUT INVERTERS
* No level shifter is needed going down, because a gate at VDDA simply turns the VCCD PMOS off.
XMPA  NA   GOOD_A VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5  $ 2x the NMOS, VSG is only VCCD
XMNA  NA   GOOD_A VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMPD  RA   READY  VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMND  RA   READY  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3

* BOD CHAIN, SECOND STAGE
XMPB  NB   NA   VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=2 as=2 pd=9 ps=9  $ 2x the first
XMNB  NB   NA   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5

* OUTPUT DRIVERS
XMPC  BOD  NB   VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=4 as=4 pd=17 ps=17  $ 10 fF in < 10 ns at 1.5 V, ss, -40 C
XMNC  BOD  NB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=2 as=2 pd=9 ps=9
XMPE  RDY  RA   VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=4 as=4 pd=17 ps=17
XMNE  RDY  RA   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=2 as=2 pd=9 ps=9
.ends level_down
