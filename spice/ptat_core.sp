.subckt ptat_core VDDA VSS VBP VA VB VR VQ3

* MIRROR
* 5 uA a branch at 27 C, PTAT; L 15 is the unit of every VBP copy
XM1 VA  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41  $ 300 um2, 0.35 % sigma
XM2 VB  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41
XM3 VR  VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=20 L=15 ad=10 as=10 pd=41 ps=41

* R1
* four units of the R2 size, 10.9 kOhm = VT ln 8 / 5 uA
XR1a VB  VR1a VSS sky130_fd_pr__res_high_po w=1.41 l=10.6  $ 2.73 kOhm
XR1b VR1a VR1b VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR1c VR1b VR1c VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR1d VR1c VE2  VSS sky130_fd_pr__res_high_po w=1.41 l=10.6

* Q1
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2
* Each unit is its own instance, because copies made with m share one mismatch draw.
XQ2a VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q3
* eight units, at Q2's density
XQ3a VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3b VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3c VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3d VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3e VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3f VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3g VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3h VSS VSS VQ3 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends ptat_core
