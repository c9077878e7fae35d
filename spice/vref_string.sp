* vref_string: output branch of the khatrip series bandgap, VREF = VR = VEB3 + I3 R2.
* R2 is a string of res_high_po units drawn identical to R1's four units (w 1.41, l 10.6 um,
* 2.73 kOhm each), so R2/R1 is a ratio of counts with the same head fraction and temperature
* coefficient; the PTAT term is (N/4) VT ln 8 whatever the sheet resistance corner.
* N sets the bow (box method; "Series Realized Band Gap Reference (BGR)", section on R2):
* N = 42 (R2 = 114.7 kOhm, R2/R1 = 10.5): tt dc sweep -40..125 C at 3.3 V gives 25 ppm/C box
* with the bow peak at ~50 C and VREF 1.235 V at 27 C; N = 41 peaks at 15 C with 36 ppm/C.
* A MIM from VR to VSS (8 pF) holds VREF against the comparator's kickback and VDDA ripple.
.subckt vref_string VR VQ3 VSS
* R2: N units from VR down to VQ3 (node R2_k between unit k and k+1).
XR2_1 VR R2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_2 R2_1 R2_2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_3 R2_2 R2_3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_4 R2_3 R2_4 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_5 R2_4 R2_5 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_6 R2_5 R2_6 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_7 R2_6 R2_7 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_8 R2_7 R2_8 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_9 R2_8 R2_9 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_10 R2_9 R2_10 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_11 R2_10 R2_11 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_12 R2_11 R2_12 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_13 R2_12 R2_13 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_14 R2_13 R2_14 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_15 R2_14 R2_15 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_16 R2_15 R2_16 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_17 R2_16 R2_17 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_18 R2_17 R2_18 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_19 R2_18 R2_19 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_20 R2_19 R2_20 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_21 R2_20 R2_21 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_22 R2_21 R2_22 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_23 R2_22 R2_23 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_24 R2_23 R2_24 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_25 R2_24 R2_25 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_26 R2_25 R2_26 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_27 R2_26 R2_27 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_28 R2_27 R2_28 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_29 R2_28 R2_29 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_30 R2_29 R2_30 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_31 R2_30 R2_31 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_32 R2_31 R2_32 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_33 R2_32 R2_33 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_34 R2_33 R2_34 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_35 R2_34 R2_35 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_36 R2_35 R2_36 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_37 R2_36 R2_37 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_38 R2_37 R2_38 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_39 R2_38 R2_39 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_40 R2_39 R2_40 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_41 R2_40 R2_41 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
XR2_42 R2_41 VQ3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
* VREF hold capacitor: 8.0 pF MIM (63 x 63 um), top plate on VR; with R2's 114.7 kOhm a
* 0.9 us pole outside the loop, which filters VDDA ripple and steps above the loop's crossover.
XCREF VR VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63
.ends vref_string
