* error_amp: level-shifted NMOS-input error amplifier of the khatrip series bandgap.
* VA and VB (pnp emitters, 0.54-0.84 V over -40..125 C) are too low for an NMOS pair and a PMOS
* pair cannot set the mirror gate near VDDA without an offset. So 5 V PMOS source followers
* (each in its own n-well tied to its source: no body effect, shift = VSG ~1.0-1.3 V) lift VA
* and VB to FA and FB, an NMOS pair senses them, and the pair's PMOS mirror load puts its output
* VBP at VDDA - VSG directly: the core mirror's gate, with no offset needed to get there.
* Polarity: FB drives the pair side whose drain is the load's diode, so VB > VA raises VBP
* and cuts the core current (negative feedback through R1).
* Bias: a self-biased leg of a PMOS diode, a res_high_po and a self-cascode NMOS diode pair
* sets the follower current sources; the resistor takes the excess supply, so the leg works
* from 2.7 V ss -40 C (DR-4).
* Tail: self-cascode (two stacked NMOS, one gate) for output resistance at ~0.3 V of headroom,
* which the tail still has at 125 C where VA is 0.54 V (DR-11). Its gate comes from a
* degenerated copy of the core current, so the tail does not follow VDDA.
* Compensation: a MIM from VBP to VDDA makes VBP the dominant pole; a VDDA step moves the gate
* with the mirror sources. The VA follower output FA is the port KICK: the start-up leaker
* lifts it and the pair pulls VBP down.
.subckt error_amp VDDA VSS VA VB VBP KICK
* --- bias leg: 2.1 uA at tt 3.3 V 27 C; 0.76 uA at 2.7 V ss -40 C, 3.2 uA at 3.6 V ff 125 C
* (dc runs of core + amplifier + string).
* PMOS diode, W L = 300 um2 like the follower sources it sets (current match 0.5 %).
XMBP PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=30 L=10 ad=15 as=15 pd=61 ps=61
* leg resistor 4 x 130 kOhm res_high_po (w 0.69 um, 471 Ohm/um): drops the supply left over
* after VSG + VGS (1.1 V at tt 3.3 V) at 2 uA.
XRB1 PB  RB1 VSS sky130_fd_pr__res_high_po w=0.69 l=275
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.69 l=275
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.69 l=275
XRB4 RB3 NB  VSS sky130_fd_pr__res_high_po w=0.69 l=275
* self-cascode NMOS diode: upper device W/L 10x the lower one's so the lower sits in triode;
* W/L = 1 for the lower device keeps VGS ~Vth + 0.15 V (0.95-1.1 V), so the leg and the
* followers come alive by VDDA ~2.2 V during a ramp (at W/L 0.2 NB was 1.25 V and the core
* started only at the ramp's end).
XMBN2 NB NB NBX VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 ad=10 as=10 pd=41 ps=41
XMBN1 NBX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 ad=5 as=5 pd=21 ps=21
* --- follower current sources: 1:1 copies of the leg (2 uA tt), W L = 300 um2 for 0.5 %
* match (a 1 % mismatch moves one follower's VSG by 1 % / (gm/ID 20) = 0.5 mV).
XMCA KICK PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=30 L=10 ad=15 as=15 pd=61 ps=61
XMCB FB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=30 L=10 ad=15 as=15 pd=61 ps=61
* --- PMOS source followers, n-well at the source: W L = 300 um2 (sigma Vth 0.69 mV, DR-9),
* W/L = 12 puts them near weak inversion (gm/ID ~20) so VSG stays ~Vth + 0.1 V: at 2.7 V
* ss -40 C FA = 0.84 + 1.25 V leaves the source 0.6 V of VSD.
XMFA VSS VA KICK KICK sky130_fd_pr__pfet_g5v0d10v5 W=60 L=5 ad=30 as=30 pd=121 ps=121
XMFB VSS VB FB FB sky130_fd_pr__pfet_g5v0d10v5 W=60 L=5 ad=30 as=30 pd=121 ps=121
* --- NMOS pair, 2.5 uA each at tt: W L = 200 um2 (sigma Vth 8/sqrt(200) = 0.57 mV, DR-9);
* W/L = 8 for weak inversion (gm/ID ~22): most gm per uA, and the lowest VGS (0.9-1.1 V with
* body effect) so the tail keeps headroom at 125 C.
XMNA VBP KICK T VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=5 ad=20 as=20 pd=81 ps=81
XMNB ND  FB T VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=5 ad=20 as=20 pd=81 ps=81
* --- PMOS mirror load: each side two W 20 L 15 devices in series (one W 20 L 30 device, the
* kit's bins stop at L 20): half the core mirror's W/L at half its current (tail 5 uA), so the
* balanced load VSG equals the core mirror's VSG and the pair needs no systematic offset;
* W L = 600 um2 per side (load offset 0.5 mV x gm_load/gm_pair ~0.15 mV at the input).
XMLB2 ND  ND  LB  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41
XMLB1 LB  ND  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41
XMLA2 VBP ND  LA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41
XMLA1 LA  ND  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41
* --- self-cascode tail, ~5 uA: gate NC from a degenerated copy of the core current, not from
* the leg. The leg's current follows VDDA (resistor-set), and a tail that followed it pushed each
* fast VDDA step through the slow load mirror into VBP (VREF -10 % on a 100 ns step).
XMT2 T  NC TX VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=2 ad=25 as=25 pd=101 ps=101
XMT1 TX NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=10 ad=12.5 as=12.5 pd=51 ps=51
* An undegenerated core-unit copy closes a loop of gain ~1 through the load mirror (tail, load
* VSG, core VSG), which latched the bandgap at VREF 2.4-2.7 V on slow ramps below 3.0 V. The
* source resistor cuts that loop's gain to ~0.6 and leaves one operating point.
XMTC NC VBP NS NS sky130_fd_pr__pfet_g5v0d10v5 W=80 L=15 ad=40 as=40 pd=161 ps=161  $ 4 core units, own well
XRD  VDDA NS VSS sky130_fd_pr__res_high_po w=0.69 l=95  $ 45 kOhm, 0.2 V at 5 uA
XMCN2 NC NC NCX VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=2 ad=25 as=25 pd=101 ps=101  $ 1:1 with the tail
XMCN1 NCX NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=10 ad=12.5 as=12.5 pd=51 ps=51
* --- compensation: MIM from VBP to VDDA, 8 pF (63 x 63 um); top plate on VBP, so the bottom
* plate's substrate parasitic sits on VDDA. Against ~100 fF of ground-referred load on VBP
* (pair drain, Cgd of the copies, wire) it holds VBP's share of VDDA ripple above the loop's
* crossover at ~99 % (4 pF left VREF's rejection at 29 dB near 300 kHz).
XCC VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=63 l=63

.ends error_amp
