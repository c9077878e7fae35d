* EIGHT UNITS
* separate instances, separate mismatch draws
.subckt trim_divider_u8 A B VSS
xu0 A  n1 VSS sky130_fd_pr__res_high_po w=0.69 l=19  $ unit u, 9.47 kOhm at tt 27 C
xu1 n1 n2 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu2 n2 n3 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu3 n3 n4 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu4 n4 n5 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu5 n5 n6 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu6 n6 n7 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu7 n7 B  VSS sky130_fd_pr__res_high_po w=0.69 l=19
.ends trim_divider_u8

.subckt trim_divider VCCD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP

* TRIM SEGMENTS
* bit k = 1 puts 2^k units in series, so the trip rises with the code
* bit 0
xs0a VCCD s1  VSS sky130_fd_pr__res_high_po w=0.69 l=19
* bit 1
xs1a s1   s1a VSS sky130_fd_pr__res_high_po w=0.69 l=19
xs1b s1a  s2  VSS sky130_fd_pr__res_high_po w=0.69 l=19
* bit 2
xs2a s2   s2a VSS sky130_fd_pr__res_high_po w=0.69 l=19
xs2b s2a  s2b VSS sky130_fd_pr__res_high_po w=0.69 l=19
xs2c s2b  s2c VSS sky130_fd_pr__res_high_po w=0.69 l=19
xs2d s2c  s3  VSS sky130_fd_pr__res_high_po w=0.69 l=19
* bit 3
xs3  s3   s4  VSS trim_divider_u8
* bit 4, lowest, so no conducting switch has more than 15 units above it
xs4a s4   s4a VSS trim_divider_u8
xs4b s4a  s5  VSS trim_divider_u8

* SWITCHES
* source and n-well at the segment's top; TRIMk high turns the switch off
* Six drawn fingers of W 10: four source regions (the two ends) and three drain regions, each
* 0.9 x 10 um.
xm0 s1 TRIM0 VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=27 as=36 pd=65.4 ps=87.2  $ < 0.6 kOhm at ss -40 C
xm1 s2 TRIM1 s1   s1   sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=27 as=36 pd=65.4 ps=87.2
xm2 s3 TRIM2 s2   s2   sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=27 as=36 pd=65.4 ps=87.2
xm3 s4 TRIM3 s3   s3   sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=27 as=36 pd=65.4 ps=87.2
xm4 s5 TRIM4 s4   s4   sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=27 as=36 pd=65.4 ps=87.2

* R_FIXED
* 21.5 units put code 16 mid-step above 1.62 V. The half unit sits outside the segments, so
* every step stays a whole unit.
xf0  s5  f1   VSS trim_divider_u8
xf1  f1  f2   VSS trim_divider_u8
xf2a f2  f2a  VSS sky130_fd_pr__res_high_po w=0.69 l=19
xf2b f2a f2b  VSS sky130_fd_pr__res_high_po w=0.69 l=19
xf2c f2b f2c  VSS sky130_fd_pr__res_high_po w=0.69 l=19
xf2d f2c f2d  VSS sky130_fd_pr__res_high_po w=0.69 l=19
xf2e f2d f2e  VSS sky130_fd_pr__res_high_po w=0.69 l=19
* half unit, two unit stripes in parallel, so that every stripe in the array is alike
xf2h f2e VTAP VSS sky130_fd_pr__res_high_po w=0.69 l=19
xf2i f2e VTAP VSS sky130_fd_pr__res_high_po w=0.69 l=19

* R_BOT
* 120 units, one unit = VREF / 120 = 10.3 mV of trip
xb0  VTAP b1  VSS trim_divider_u8
xb1  b1   b2  VSS trim_divider_u8
xb2  b2   b3  VSS trim_divider_u8
xb3  b3   b4  VSS trim_divider_u8
xb4  b4   b5  VSS trim_divider_u8
xb5  b5   b6  VSS trim_divider_u8
xb6  b6   b7  VSS trim_divider_u8
xb7  b7   b8  VSS trim_divider_u8
xb8  b8   b9  VSS trim_divider_u8
xb9  b9   b10 VSS trim_divider_u8
xb10 b10  b11 VSS trim_divider_u8
xb11 b11  b12 VSS trim_divider_u8
xb12 b12  b13 VSS trim_divider_u8
xb13 b13  b14 VSS trim_divider_u8
xb14 b14  VSS VSS trim_divider_u8

.ends trim_divider
