.subckt vref_string VR VQ3 VSS

* R2
* 42 units of the R1 size, for least drift
XR2_1 VR R2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.6  $ 2.73 kOhm, R2/R1 = 10.5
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

* HOLD
* 9 pF rather than 8, because the I/O comparator in its good state couples VDDA ripple into VREF
XCREF VR VSS sky130_fd_pr__cap_mim_m3_1 w=66.8 l=66.8  $ 9 pF, 1.0 us with R2
.ends vref_string
