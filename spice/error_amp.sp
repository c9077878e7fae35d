.subckt error_amp VDDA VSS VA VB VBP KICK

* BIAS LEG
* PMOS diode, resistor, self-cascode NMOS diode
XMBPa PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=10 ad=6.75 as=13.5 pd=15.9 ps=31.8  $ W 30 in two fingers, 300 um2, as the follower sources
XMBPb PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=10 ad=6.75 as=13.5 pd=15.9 ps=31.8
* 130 kOhm each, takes the excess supply; each as its two drawn stripes, so that the heads count
XRB1a PB   RB1A VSS sky130_fd_pr__res_high_po w=0.69 l=137.5
XRB1b RB1A RB1  VSS sky130_fd_pr__res_high_po w=0.69 l=137.5
XRB2a RB1  RB2A VSS sky130_fd_pr__res_high_po w=0.69 l=137.5
XRB2b RB2A RB2  VSS sky130_fd_pr__res_high_po w=0.69 l=137.5
XRB3a RB2  RB3A VSS sky130_fd_pr__res_high_po w=0.69 l=137.5
XRB3b RB3A RB3  VSS sky130_fd_pr__res_high_po w=0.69 l=137.5
XRB4a RB3  RB4A VSS sky130_fd_pr__res_high_po w=0.69 l=137.5
XRB4b RB4A NB   VSS sky130_fd_pr__res_high_po w=0.69 l=137.5
* The lower NMOS is kept at W/L 1 so that the leg comes alive near VDDA 2.2 V on a ramp.
* At W/L 0.2 the core started only at the ramp's end.
XMBN2a NB NB NBX VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=4.5 as=9 pd=10.9 ps=21.8  $ W/L 10x the lower device
XMBN2b NB NB NBX VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMBN1 NBX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 ad=4.5 as=9 pd=10.9 ps=21.8

* FOLLOWER CURRENT SOURCES
* KICK is the VA follower's output, where the start-up leaker injects
XMCAa KICK PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=10 ad=6.75 as=13.5 pd=15.9 ps=31.8  $ leg copy 1:1, 300 um2
XMCAb KICK PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=10 ad=6.75 as=13.5 pd=15.9 ps=31.8
XMCBa FB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=10 ad=6.75 as=13.5 pd=15.9 ps=31.8
XMCBb FB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=10 ad=6.75 as=13.5 pd=15.9 ps=31.8

* FOLLOWERS
* own n-well at the source, so no body term
XMFAa VSS VA KICK KICK sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=6.75 as=6.75 pd=15.9 ps=15.9  $ W 60 in four fingers, 300 um2, gm/ID ~20
XMFAb VSS VA KICK KICK sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=6.75 as=6.75 pd=15.9 ps=15.9
XMFAc VSS VA KICK KICK sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=6.75 as=6.75 pd=15.9 ps=15.9
XMFAd VSS VA KICK KICK sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=6.75 as=6.75 pd=15.9 ps=15.9
XMFBa VSS VB FB FB sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=6.75 as=6.75 pd=15.9 ps=15.9
XMFBb VSS VB FB FB sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=6.75 as=6.75 pd=15.9 ps=15.9
XMFBc VSS VB FB FB sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=6.75 as=6.75 pd=15.9 ps=15.9
XMFBd VSS VB FB FB sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=6.75 as=6.75 pd=15.9 ps=15.9

* INPUT PAIR
* FB drives the load's diode side, so VB above VA raises VBP
XMNAa VBP KICK T VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 ad=4.5 as=4.5 pd=10.9 ps=10.9  $ W 40 in four fingers, 200 um2, gm/ID ~22, 2.5 uA
XMNAb VBP KICK T VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMNAc VBP KICK T VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMNAd VBP KICK T VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMNBa ND  FB T VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMNBb ND  FB T VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMNBc ND  FB T VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMNBd ND  FB T VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 ad=4.5 as=4.5 pd=10.9 ps=10.9

* LOAD MIRROR
* Each side is two L 15 devices in series, because the kit's bins stop at L 20.
XMLB2a ND  ND  LB  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=10 L=15 ad=4.5 as=4.5 pd=10.9 ps=10.9  $ W 20 in two fingers, half the core W/L, same VSG
XMLB2b ND  ND  LB  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=10 L=15 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMLB1a LB  ND  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=10 L=15 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMLB1b LB  ND  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=10 L=15 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMLA2a VBP ND  LA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=10 L=15 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMLA2b VBP ND  LA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=10 L=15 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMLA1a LA  ND  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=10 L=15 ad=4.5 as=4.5 pd=10.9 ps=10.9
XMLA1b LA  ND  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=10 L=15 ad=4.5 as=4.5 pd=10.9 ps=10.9

* TAIL
* The gate is biased from a copy of the core current, not from the leg. A tail on the leg's
* current follows VDDA and pushed every fast VDDA step into VBP.
XMT2a T  NC TX VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=2 ad=11.25 as=22.5 pd=25.9 ps=51.8  $ self-cascode, 5 uA, W 50 in two fingers
XMT2b T  NC TX VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=2 ad=11.25 as=11.25 pd=25.9 ps=25.9
XMT1 TX NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=10 ad=11.25 as=22.5 pd=25.9 ps=51.8

* TAIL BIAS
* The copy is degenerated to cut the loop through tail, load VSG and core VSG to a gain of
* ~0.6. Undegenerated, it latched the bandgap at VREF 2.4-2.7 V on slow ramps.
XMTCa NC VBP NS NS sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=18 as=18 pd=41.8 ps=41.8  $ 4 core units in four fingers, own well
XMTCb NC VBP NS NS sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=18 as=18 pd=41.8 ps=41.8
XMTCc NC VBP NS NS sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=18 as=18 pd=41.8 ps=41.8
XMTCd NC VBP NS NS sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=18 as=18 pd=41.8 ps=41.8
XRDa VDDA RDA VSS sky130_fd_pr__res_high_po w=0.69 l=47.5  $ 45 kOhm in two stripes, 0.2 V at 5 uA
XRDb RDA  NS  VSS sky130_fd_pr__res_high_po w=0.69 l=47.5
XMCN2a NC NC NCX VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=2 ad=11.25 as=11.25 pd=25.9 ps=25.9  $ 1:1 with the tail
XMCN2b NC NC NCX VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=2 ad=11.25 as=22.5 pd=25.9 ps=51.8
XMCN1 NCX NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=10 ad=11.25 as=22.5 pd=25.9 ps=51.8

* COMPENSATION
XCC VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ 8 pF, top plate on VBP

.ends error_amp
