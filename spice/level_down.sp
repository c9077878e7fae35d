* level_down: shifts GOOD_A and READY (0 / VDDA, 3.0-3.6 V) down to the core rail VCCD
* (1.5-1.95 V) as BOD = NOT GOOD_A and RDY = READY, each buffered for a standard-cell load.
*
* Why this topology: a 5 V inverter on VCCD needs no level shifter going down. Its PMOS gate at
* VDDA, above VCCD, is simply off (VSG < 0) and at 0 V it has VSG = VCCD: 1.5 V against
* |Vth| ~1.18 V at ss -40 C, so the PMOS is twice the NMOS's width. With VDDA absent GOOD_A and
* READY sit at 0 V, so BOD is high and RDY low with no extra gate.
* Chains: GOOD_A -> NA -> NB -> BOD (three inversions: BOD = NOT GOOD_A);
*         READY  -> RA -> RDY       (two inversions: RDY = READY).
* Junction areas: W x 0.5 um diffusion each side (ad = as = 0.5 W, pd = ps = 2 (W + 0.5)).
.subckt level_down VCCD VSS GOOD_A READY BOD RDY
* input inverters: the only devices on VDDA-level nets; small (gate ~3 fF on GOOD_A / READY)
XMPA  NA   GOOD_A VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMNA  NA   GOOD_A VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMPD  RA   READY  VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMND  RA   READY  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
* second stage of the BOD chain, 2x the first
XMPB  NB   NA   VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=2 as=2 pd=9 ps=9
XMNB  NB   NA   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
* output drivers: 10 fF standard-cell input plus wire in < 10 ns at 1.5 V, ss, -40 C
XMPC  BOD  NB   VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=4 as=4 pd=17 ps=17
XMNC  BOD  NB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=2 as=2 pd=9 ps=9
XMPE  RDY  RA   VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=4 as=4 pd=17 ps=17
XMNE  RDY  RA   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=2 as=2 pd=9 ps=9
.ends level_down
