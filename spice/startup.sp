* startup: start-up leaker and READY of the khatrip bandgap.
* Leaker: a PMOS from VDDA into KICK (error_amp's VA follower output) while its gate S is low,
* so the amplifier pulls VBP down and the core conducts. S is pulled down by one long NMOS
* diode in series with a res_high_po (a stack of 5 V diodes would floor S near 2 V, above the
* leaker's reach at VDDA 3.0 V, -40 C: DR-4) and pulled up by a VBP copy once the core runs;
* the pull-down sinks < 0.5 uA at S = VDDA, so with the core on S sits within ~0.1 V of VDDA
* and the leaker is off even at ff 125 C.
* READY (DR-8) = S high AND a headroom replica of the comparator's input device, then a delay:
* the replica (5 V PMOS in its own n-well, gate at VREF, fed from VDDA by a VBP copy through a
* res_high_po source resistor, like the comparator's input device) drops 60 mV in its source
* resistor against the comparator's 20-40 mV, at 0.75x its current density (-10 mV of VSG), so
* it leaves saturation ~10-30 mV of VDDA before the comparator does (estimate from the sizes,
* not simulated; the comparator's input is W 40 L 4 at 2 uA with R_S 10 kOhm).
* The delay is a VBP copy charging a MIM, released when both conditions hold; an NMOS empties
* the MIM at once when either falls, so READY falls within a few gate delays.
* Logic is 5 V CMOS on VDDA; READY is 0 / VDDA.
* Junction areas: W x 0.5 um diffusion each side (ad = as = 0.5 W, pd = ps = 2 (W + 0.5)).
* VBP copies use the core mirror's unit (W 20 L 15 = 5 uA at 27 C, PTAT).
.subckt startup VDDA VSS VBP VREF KICK READY
* ---- leaker and its gate S --------------------------------------------------------------
* leaker: W/L = 2/2, ~20 uA at VSG 2 V into KICK, lifting FA ~0.3 V above FB (the pair then
* steers all its tail to the VBP side); its drain is KICK, an amplifier input node.
XMLK KICK S VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=1 as=1 pd=5 ps=5
* S pull-up: VBP copy, 2 uA at 27 C (W 8 of 20 at L 15) once the core conducts.
XMSU S VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=15 ad=4 as=4 pd=17 ps=17
* S pull-down: res_high_po 1.1 MOhm (w 0.35 um, 4 x l 100 um; 2.7 kOhm/um) and one long NMOS
* diode (three L 20 devices in series = W 1 L 60): ~0.4 uA at S = 3.6 V ff 125 C; with the core
* off S floors at the diode's Vth (0.7-0.95 V), giving the leaker >1 V of VSG at VDDA 2.2 V.
XRSD1 S   SD1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSD2 SD1 SD2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSD3 SD2 SD3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSD4 SD3 SD  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMSD3 SD  SD  SN2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.5 as=0.5 pd=3 ps=3
XMSD2 SN2 SD  SN1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.5 as=0.5 pd=3 ps=3
XMSD1 SN1 SD  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.5 as=0.5 pd=3 ps=3
* S detector: SB = NOT S, long devices (shoot-through < 2 uA while S crosses mid-rail).
XMI1P SB S VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.5 as=0.5 pd=3 ps=3
XMI1N SB S VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.5 as=0.5 pd=3 ps=3
* VBP pull-down while S is low: during the ramp the VBP-to-VDDA MIM and the mirror gates
* (~11 pF) drag VBP up with VDDA (3.6 uA at 0.33 V/us) harder than the amplifier's tail can
* pull it down, so the leaker alone started the core only after the ramp's end.
* W 3 L 40 (two L 20 in series) sinks ~6 uA at VGS 2 V, enough against the ramp's drag and
* weak enough not to pull VBP far below VDDA - VSG (W 1 L 10 with the 2 pF MIM overshot VREF
* to 2.1 V); it lets go once the core's copy lifts S.
XMKV2 VBP SB KV1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=20 ad=1.5 as=1.5 pd=7 ps=7
XMKV1 KV1 SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=20 ad=1.5 as=1.5 pd=7 ps=7
* ---- headroom replica of the comparator's input device ---------------------------------
* current source: VBP copy 1.5 uA (W 6 at L 15), the density of the comparator's tail copy
* (4 uA, W 16), so both need the same VSD.
XMRC H  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=6 L=15 ad=3 as=3 pd=13 ps=13
* source resistor: 2 x 20 kOhm res_high_po (w 1 l 60.4, the comparator's R_S width), 60 mV at
* 1.5 uA against the comparator's 10 kOhm x 2-4 uA = 20-40 mV: +20-40 mV of headroom demand.
XRRS1 H   HR1 VSS sky130_fd_pr__res_high_po w=1 l=60.4
XRRS2 HR1 HS  VSS sky130_fd_pr__res_high_po w=1 l=60.4
* input device: the comparator's W 40 L 4 at 1.5 uA against its 2 uA (0.75x the density, ~-10
* mV of VSG in weak inversion); own n-well at H, like the comparator's at its source.
XMRI HD VREF HS H sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=20 as=20 pd=81 ps=81
* replica current into an NMOS mirror; Y is pulled up by a 0.75 uA VBP copy (W 3), so Y falls
* (headroom good) only while the replica carries more than half its 1.5 uA.
XMRN HD HD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=1 as=1 pd=5 ps=5
XMRM Y  HD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=1 as=1 pd=5 ps=5
XMRP Y  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=3 L=15 ad=1.5 as=1.5 pd=7 ps=7
* ---- EN = NOT (SB OR Y): both conditions hold ---------------------------------------------
XMN1P EN1 SB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=1 as=1 pd=5 ps=5
XMN2P EN  Y  EN1  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=1 as=1 pd=5 ps=5
XMN1N EN  SB VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMN2N EN  Y  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
* ENB = NOT EN drives the discharge switch
XMI2P ENB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
XMI2N ENB EN VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=3 ps=3
* ---- delay: VBP copy charging a MIM ------------------------------------------------------
* charge current 0.5 uA at 27 C (W 2 at L 15), PTAT
XMDC D VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=15 ad=1 as=1 pd=5 ps=5
* delay MIM 3.2 pF (40 x 40 um): 0.5 uA (PTAT) reaches the detector's ~VDDA/2 in ~8 us at tt
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* discharge: empties 3 pF from VDDA in < 50 ns when ENB rises
XMDIS D ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=1 as=1 pd=5 ps=5
* detector: balanced inverter (PMOS W/L 3x the NMOS's), threshold ~VDDA/2. A threshold near
* Vth_n (weak PMOS) fell with temperature while the PTAT charge current rose, so READY came
* 0.5-1.8 us before VREF's 1 % settling at 125 C; VDDA/2 is flat in temperature and is highest
* at the fast 3.6 V corner, where the charge current is largest. L 4: shoot-through < 5 uA
* while D crosses.
XMI3P RB D VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=3 L=4 ad=1.5 as=1.5 pd=7 ps=7
XMI3N RB D VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.5 as=0.5 pd=3 ps=3
* output inverter: drives READY's wire (8 fF), level_down and the comparator's gate
XMI4P READY RB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1 as=1 pd=5 ps=5
XMI4N READY RB VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.5 as=0.5 pd=3 ps=3
* estimated wire loads (~50 um metal, minimum MIM ~5 fF) on S and Y
XCWS S VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCWY Y VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends startup
