* EIGHT UNITS
* separate instances, separate mismatch draws
.subckt io_divider_u8 A B VSS
xu0 A  n1 VSS sky130_fd_pr__res_high_po w=0.69 l=28  $ unit u, 13.7 kOhm at tt 27 C
xu1 n1 n2 VSS sky130_fd_pr__res_high_po w=0.69 l=28
xu2 n2 n3 VSS sky130_fd_pr__res_high_po w=0.69 l=28
xu3 n3 n4 VSS sky130_fd_pr__res_high_po w=0.69 l=28
xu4 n4 n5 VSS sky130_fd_pr__res_high_po w=0.69 l=28
xu5 n5 n6 VSS sky130_fd_pr__res_high_po w=0.69 l=28
xu6 n6 n7 VSS sky130_fd_pr__res_high_po w=0.69 l=28
xu7 n7 B  VSS sky130_fd_pr__res_high_po w=0.69 l=28
.ends io_divider_u8

* UP-SHIFTER, ONE A BIT
* OUT follows IN at VDDIO level. The input pair sits on VCCD levels, so the cross-coupled loads
* are long and weak enough to lose to it at VCCD 1.5 V, ss, -40 C with VDDIO at 3.6 V.
.subckt io_divider_shift VDDIO VCCD VSS IN OUT
XMPI INB  IN   VCCD  VCCD  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=1.8 as=1.8 pd=5.8 ps=5.8
XMNI INB  IN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.9 as=0.9 pd=3.8 ps=3.8
XMN1 OUTB IN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1.8 as=0.9 pd=5.8 ps=2.9  $ VGS only VCCD
XMN2 OUT  INB  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=1.8 as=0.9 pd=5.8 ps=2.9
XMP1 OUTB OUT  VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.378 as=0.189 pd=2.64 ps=1.32  $ weak, loses to the NMOS
XMP2 OUT  OUTB VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.378 as=0.189 pd=2.64 ps=1.32
.ends io_divider_shift

.subckt io_divider VDDIO VCCD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP

* TRIM SEGMENTS
* At the top, as in the core's divider, so that the trip is linear in the code and follows the
* core's trip by one fixed ratio. Bit k = 1 puts 2^k units in series.
* bit 0
xs0a VDDIO s1  VSS sky130_fd_pr__res_high_po w=0.69 l=28
* bit 1
xs1a s1   s1a VSS sky130_fd_pr__res_high_po w=0.69 l=28
xs1b s1a  s2  VSS sky130_fd_pr__res_high_po w=0.69 l=28
* bit 2
xs2a s2   s2a VSS sky130_fd_pr__res_high_po w=0.69 l=28
xs2b s2a  s2b VSS sky130_fd_pr__res_high_po w=0.69 l=28
xs2c s2b  s2c VSS sky130_fd_pr__res_high_po w=0.69 l=28
xs2d s2c  s3  VSS sky130_fd_pr__res_high_po w=0.69 l=28
* bit 3
xs3  s3   s4  VSS io_divider_u8
* bit 4, lowest, so no conducting switch has more than 15 units above it
xs4a s4   s4a VSS io_divider_u8
xs4b s4a  s5  VSS io_divider_u8

* SWITCHES
* source and n-well at the segment's top; G_k at VDDIO turns the switch off. Each switch is two
* fingers of W 10 on either side of one drain.
xm0a s1 G0 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4.5 as=9 pd=10.9 ps=21.8  $ W 20 in all, ~0.035 u, as the core's switch
xm0b s1 G0 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4.5 as=9 pd=10.9 ps=21.8
xm1a s2 G1 s1    s1    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4.5 as=9 pd=10.9 ps=21.8
xm1b s2 G1 s1    s1    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4.5 as=9 pd=10.9 ps=21.8
xm2a s3 G2 s2    s2    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4.5 as=9 pd=10.9 ps=21.8
xm2b s3 G2 s2    s2    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4.5 as=9 pd=10.9 ps=21.8
xm3a s4 G3 s3    s3    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4.5 as=9 pd=10.9 ps=21.8
xm3b s4 G3 s3    s3    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4.5 as=9 pd=10.9 ps=21.8
xm4a s5 G4 s4    s4    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4.5 as=9 pd=10.9 ps=21.8
xm4b s5 G4 s4    s4    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4.5 as=9 pd=10.9 ps=21.8

* GATE DRIVE
xg0 VDDIO VCCD VSS TRIM0 G0 io_divider_shift
xg1 VDDIO VCCD VSS TRIM1 G1 io_divider_shift
xg2 VDDIO VCCD VSS TRIM2 G2 io_divider_shift
xg3 VDDIO VCCD VSS TRIM3 G3 io_divider_shift
xg4 VDDIO VCCD VSS TRIM4 G4 io_divider_shift

* R_FIXED
* 71 2/3 units, the thirds three unit stripes in parallel. The top and bottom together come within
* a third of a unit of the core's 141.5, so both trips scale alike with the code (the ratio of the
* two moves 0.04 % from code 0 to 31), and the trip at code 16 lies at 2.80 / 1.625 of the core's.
xf0  s5  f1  VSS io_divider_u8
xf1  f1  f2  VSS io_divider_u8
xf2  f2  f3  VSS io_divider_u8
xf3  f3  f4  VSS io_divider_u8
xf4  f4  f5  VSS io_divider_u8
xf5  f5  f6  VSS io_divider_u8
xf6  f6  f7  VSS io_divider_u8
xf7  f7  f8  VSS io_divider_u8
xf8a f8  f8a VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf8b f8a f8b VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf8c f8b f8c VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf8d f8c f8d VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf8e f8d f8e VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf8f f8e f8f VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf8g f8f f8g VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf9a f8g f9  VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf9b f8g f9  VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf9c f8g f9  VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf9d f9  VTAP VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf9e f9  VTAP VSS sky130_fd_pr__res_high_po w=0.69 l=28
xf9f f9  VTAP VSS sky130_fd_pr__res_high_po w=0.69 l=28

* R_BOT
* 69.5 units set the trip at 2.80 / 1.625 of the core's; the half unit is two stripes in parallel
xb0  VTAP b1  VSS io_divider_u8
xb1  b1   b2  VSS io_divider_u8
xb2  b2   b3  VSS io_divider_u8
xb3  b3   b4  VSS io_divider_u8
xb4  b4   b5  VSS io_divider_u8
xb5  b5   b6  VSS io_divider_u8
xb6  b6   b7  VSS io_divider_u8
xb7  b7   b8  VSS io_divider_u8
xb8a b8   b8a VSS sky130_fd_pr__res_high_po w=0.69 l=28
xb8b b8a  b8b VSS sky130_fd_pr__res_high_po w=0.69 l=28
xb8c b8b  b8c VSS sky130_fd_pr__res_high_po w=0.69 l=28
xb8d b8c  b8d VSS sky130_fd_pr__res_high_po w=0.69 l=28
xb8e b8d  b8e VSS sky130_fd_pr__res_high_po w=0.69 l=28
xb8h b8e  VSS VSS sky130_fd_pr__res_high_po w=0.69 l=28
xb8i b8e  VSS VSS sky130_fd_pr__res_high_po w=0.69 l=28
.ends io_divider
