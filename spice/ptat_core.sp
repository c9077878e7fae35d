* ptat_core: PTAT current core of the khatrip series bandgap ("Series Realized Band Gap
* Reference (BGR)", sections on R1 and R2).
* Three matched 5 V PMOS mirror outputs on the gate VBP (set by error_amp) feed
*   M1 -> VA -> Q1 (one pnp unit),
*   M2 -> VB -> R1 -> Q2 (eight pnp units),
*   M3 -> VR -> R2 (vref_string) -> VQ3 -> Q3 (eight pnp units).
* error_amp forces VA = VB, so R1 carries dVBE = VT ln 8 (54.6 mV at 27 C, tt run of the kit's
* pnp at 5 uA) and every branch carries I = dVBE / R1 = 5.0 uA at 27 C, PTAT.
* Topology: series realisation keeps Q3 in its own branch (output VR = VEB3 + I R2) so the
* amplifier senses two low-impedance emitters; the pnp_05v5 W3p40L3p40 cell is used because the
* W0p68 cell's high-injection knee (~33 uA) bends dVBE. Each pnp unit is its own instance (m
* copies would share one mismatch draw); layout: 5 x 5 common centroid, Q1 centre, dummies.
* R1 is four equal res_high_po units (DR-10), drawn identical to the R2 units of vref_string so
* that R2/R1 is a count ratio with equal head fractions and equal temperature coefficients.
.subckt ptat_core VDDA VSS VBP VA VB VR VQ3
* --- PMOS mirror: 5 uA each at 27 C (3.9 uA -40 C, 6.3 uA 125 C). W L = 300 um2 keeps sigma
* Vth at 12/sqrt(300) = 0.69 mV; at gm/ID ~5 /V (W/L = 1.33, strong inversion) the current
* mismatch is 0.35 % sigma (< 1 %, DR-9: 1 % of I3 moves VREF ~6 mV). L = 15 um is the unit
* that every VBP copy (start-up, comparator) shares, so copies are W ratios of 20 um per 5 uA.
* VSG ~1.6 V at ss -40 C: VBP ~1.1 V at VDDA 2.7 V still leaves M3 ~1.4 V of VSD above VR.
XM1 VA  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41
XM2 VB  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41
XM3 VR  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41
* --- R1 = 4 x 2.73 kOhm = 10.9 kOhm = 54.6 mV / 5 uA. res_high_po w = 1.41 um, l = 10.6 um:
* 325 Ohm/sq body (7.7 sq) plus one 221 Ohm head; 15 um2 per unit, sigma ~0.2 % per unit.
* Four units so that the planted fault "R1 one unit short" moves the PTAT current by +33 %.
XR1a VB  VR1a VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR1b VR1a VR1b VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR1c VR1b VR1c VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR1d VR1c VE2  VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
* --- Q1: one W3p40L3p40 unit at 5 uA, VEB 0.72 V at 27 C (0.84 V -40 C, 0.54 V 125 C).
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
* --- Q2: eight units in parallel at 5 uA total, VEB 0.667 V at 27 C; 1:8 gives dVBE = VT ln 8.
XQ2a VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* --- Q3: eight units, the CTAT part of VREF (-2.0 mV/C at 5 uA); eight rather than one keeps
* VEB3 at Q2's current density, so Q3 tracks Q2 in the common centroid.
XQ3a VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3b VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3c VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3d VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3e VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3f VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3g VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3h VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends ptat_core
