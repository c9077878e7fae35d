.subckt error_amp VDDA VSS VA VB VBP KICK

* BIAS LEG
* PMOS diode, resistor, self-cascode NMOS diode
XMBP PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=30 L=10 ad=15 as=15 pd=61 ps=61  $ 300 um2, as the follower sources
XRB1 PB  RB1 VSS sky130_fd_pr__res_high_po w=0.69 l=275  $ 130 kOhm, takes the excess supply
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.69 l=275
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.69 l=275
XRB4 RB3 NB  VSS sky130_fd_pr__res_high_po w=0.69 l=275
* The lower NMOS is kept at W/L 1 so that the leg comes alive near VDDA 2.2 V on a ramp.
* At W/L 0.2 the core started only at the ramp's end.
XMBN2 NB NB NBX VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 ad=10 as=10 pd=41 ps=41  $ W/L 10x the lower device
XMBN1 NBX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 ad=5 as=5 pd=21 ps=21

* FOLLOWER CURRENT SOURCES
* KICK is the VA follower's output, where the start-up leaker injects
XMCA KICK PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=30 L=10 ad=15 as=15 pd=61 ps=61  $ leg copy 1:1, 300 um2
XMCB FB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=30 L=10 ad=15 as=15 pd=61 ps=61

* FOLLOWERS
* own n-well at the source, so no body term
XMFA VSS VA KICK KICK sky130_fd_pr__pfet_g5v0d10v5 W=60 L=5 ad=30 as=30 pd=121 ps=121  $ 300 um2, gm/ID ~20
XMFB VSS VB FB FB sky130_fd_pr__pfet_g5v0d10v5 W=60 L=5 ad=30 as=30 pd=121 ps=121

* INPUT PAIR
* FB drives the load's diode side, so VB above VA raises VBP
XMNA VBP KICK T VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=5 ad=20 as=20 pd=81 ps=81  $ 200 um2, gm/ID ~22, 2.5 uA
XMNB ND  FB T VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=5 ad=20 as=20 pd=81 ps=81

* LOAD MIRROR
* Each side is two L 15 devices in series, because the kit's bins stop at L 20.
XMLB2 ND  ND  LB  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41  $ half the core W/L, same VSG
XMLB1 LB  ND  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41
XMLA2 VBP ND  LA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41
XMLA1 LA  ND  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41

* TAIL
* The gate is biased from a copy of the core current, not from the leg. A tail on the leg's
* current follows VDDA and pushed every fast VDDA step into VBP.
XMT2 T  NC TX VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=2 ad=25 as=25 pd=101 ps=101  $ self-cascode, 5 uA
XMT1 TX NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=10 ad=12.5 as=12.5 pd=51 ps=51

* TAIL BIAS
* The copy is degenerated to cut the loop through tail, load VSG and core VSG to a gain of
* ~0.6. Undegenerated, it latched the bandgap at VREF 2.4-2.7 V on slow ramps.
XMTC NC VBP NS NS sky130_fd_pr__pfet_g5v0d10v5 W=80 L=15 ad=40 as=40 pd=161 ps=161  $ 4 core units, own well
XRD  VDDA NS VSS sky130_fd_pr__res_high_po w=0.69 l=95  $ 45 kOhm, 0.2 V at 5 uA
XMCN2 NC NC NCX VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=2 ad=25 as=25 pd=101 ps=101  $ 1:1 with the tail
XMCN1 NCX NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=10 ad=12.5 as=12.5 pd=51 ps=51

* COMPENSATION
XCC VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ 8 pF, top plate on VBP

.ends error_amp
