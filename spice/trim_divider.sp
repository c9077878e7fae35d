* trim_divider: the trimmed divider of khatrip's sensed core rail VCCD (architecture, section 3;
* DR-1, DR-12). VTAP = VCCD * R_bot / (R_top + R_bot) goes to the comparator against VREF, so
* the falling trip is VREF * (R_top + R_bot) / R_bot. The trim sits in R_top, where one unit
* moves the trip by the same VREF / 120 = 10.3 mV at every code (a trim in R_bot would step
* unevenly).
*
* One unit u = one res_high_po, w = 0.69 um, l = 19 um: head 0.41 kOhm + body 325 Ohm/sq x
* 27.9 sq = 9.47 kOhm at tt 27 C; 9.22 / 10.03 kOhm at -40 / 125 C; 10.32 kOhm at res high
* -40 C, 7.99 kOhm at res low -40 C (benches/divider.sp, schematic, these corners). Every unit
* is its own instance (the u8 block below holds eight separate instances), so ratio mismatch
* and drift are those of equal units.
*   R_bot   = 120 u (VTAP to VSS): one unit = VREF / 120 = 10.3 mV of trip (VREF 1.237 V)
*   R_fixed =  21.5 u (below the segments, to VTAP)
*   trim segments, from VCCD down: 1, 2, 4, 8, 16 u; bit k = 1 puts 2^k u in series
*   code 16: R_top = 21.5 + 16 = 37.5 u, R_top / R_bot = 0.313: trip 1.625 V with VREF 1.2374 V
*   total 141.5 + code units: 1.34 / 1.49 / 1.63 MOhm at codes 0 / 16 / 31 (tt, 27 C, from the
*   unit's 9.47 kOhm), >= 1.45 MOhm at code 16 (DR-12): code 0 at res low, -40 C, 1.95 V
*   draws ~1.73 uA (146 units drew 1.67 uA in benches/current.sp, ff_hot at -40 C; <= 1.85).
*   trip(31) - trip(0) = 31 u = +320 mV, less the on-resistance of the shorted switches.
*   Thevenin resistance at VTAP, code 16: 120 u || 37.5 u = 28.6 u ~ 0.27 MOhm.
*
* Switches: each segment is shorted by a 5 V PMOS (pfet_g5v0d10v5) whose source and n-well sit
* at the segment's top, so it has no body effect. The TRIMk pin drives its gate directly (sc_hd
* logic on VCCD, 0 / VCCD): TRIMk = 1 puts the gate at VCCD, VSG <= 0, the switch is off and the
* segment counts (DR-1: the trip rises with the code); TRIMk = 0 puts the gate at 0, so VSG =
* the segment's top voltage. The 16-unit segment is lowest so that no conducting switch has
* more than 15 units above it: its source sits at >= VCCD (1 - 15 / 161) = 1.47 V at the
* 1.62 V rail (1.36 V at a 1.50 V rail), against |Vthp| ~1.1 V at ss -40 C (benches/divider.sp,
* schematic, ss_cold -40 C: 0.42 kOhm at VSG 1.47 V, 0.62 kOhm at VSG 1.36 V).
* A tap multiplexer at the ~1.2 V tap would leave VSG ~1.2 V: no overdrive.
* W/L = 60 / 0.5 keeps every on-resistance < 1 kOhm at ss -40 C down to a 1.5 V rail; 0.2-0.6
* kOhm is 0.2-0.6 mV of trip per switch (VREF Ron / R_bot), and at the 1.62 V rail it moves
* < 0.1 kOhm over -40..125 C (< 0.1 mV of trip per switch; same bench, tt and ff_hot).
* Off: gate at VCCD, source at or below VCCD; the drain sits below the source, so the
* drain-well junction is reverse biased.
* Estimated wire loads: the string's inner nets are short poly-to-metal links (< 1 fF each,
* below the kit resistor's own poly-to-substrate capacitance, which the model carries); VTAP's
* run to the comparator is carried in the top.

* eight units in series (separate instances: separate mismatch draws)
.subckt trim_divider_u8 A B VSS
xu0 A  n1 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu1 n1 n2 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu2 n2 n3 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu3 n3 n4 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu4 n4 n5 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu5 n5 n6 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu6 n6 n7 VSS sky130_fd_pr__res_high_po w=0.69 l=19
xu7 n7 B  VSS sky130_fd_pr__res_high_po w=0.69 l=19
.ends trim_divider_u8

.subckt trim_divider VCCD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP

* ---- trim segments, VCCD down; nodes S0 (= VCCD) .. S5 (bottom of the 16-unit segment) ----
* bit 0: 1 u (10 mV); switch VSG = VCCD (1.5-1.95 V)
xs0a VCCD s1  VSS sky130_fd_pr__res_high_po w=0.69 l=19
* bit 1: 2 u (20 mV); switch source <= 1 u below VCCD
xs1a s1   s1a VSS sky130_fd_pr__res_high_po w=0.69 l=19
xs1b s1a  s2  VSS sky130_fd_pr__res_high_po w=0.69 l=19
* bit 2: 4 u (40 mV); switch source <= 3 u below VCCD
xs2a s2   s2a VSS sky130_fd_pr__res_high_po w=0.69 l=19
xs2b s2a  s2b VSS sky130_fd_pr__res_high_po w=0.69 l=19
xs2c s2b  s2c VSS sky130_fd_pr__res_high_po w=0.69 l=19
xs2d s2c  s3  VSS sky130_fd_pr__res_high_po w=0.69 l=19
* bit 3: 8 u (80 mV); switch source <= 7 u below VCCD
xs3  s3   s4  VSS trim_divider_u8
* bit 4: 16 u (160 mV); lowest, switch source <= 15 u below VCCD (VSG >= 1.36 V at 1.5 V rail)
xs4a s4   s4a VSS trim_divider_u8
xs4b s4a  s5  VSS trim_divider_u8

* ---- shorting switches: D G S B, source and n-well at the segment's top ----
* W/L 60/0.5: < 0.6 kOhm at ss -40 C with VSG >= 1.35 V; AD/AS = 0.29 um x W, PD/PS = 2 (W + 0.29)
xm0 s1 TRIM0 VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1 s2 TRIM1 s1   s1   sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2 s3 TRIM2 s2   s2   sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm3 s4 TRIM3 s3   s3   sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm4 s5 TRIM4 s4   s4   sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* ---- R_fixed: 21.5 u from the segments to VTAP (sets code 16 at mid-step above 1.62 V) ----
* VREF is 1.237 V (the bandgap's least-drift R2): R_top / R_bot = 1.62 / 1.237 - 1 = 0.310,
* R_top = 37.2 u at code 16. 21 u put code 16's trip at 1.6198 V (divider bench, with switch
* resistance), on the search's decision boundary; a half unit more puts it mid-step, ~1.625 V,
* so the typical part trims to code 16 with 5 mV of margin on each side of the decision.
* The half unit (l = 9.5) is outside the trim segments, so the steps stay whole units.
xf0  s5  f1   VSS trim_divider_u8
xf1  f1  f2   VSS trim_divider_u8
xf2a f2  f2a  VSS sky130_fd_pr__res_high_po w=0.69 l=19
xf2b f2a f2b  VSS sky130_fd_pr__res_high_po w=0.69 l=19
xf2c f2b f2c  VSS sky130_fd_pr__res_high_po w=0.69 l=19
xf2d f2c f2d  VSS sky130_fd_pr__res_high_po w=0.69 l=19
xf2e f2d f2e  VSS sky130_fd_pr__res_high_po w=0.69 l=19
xf2h f2e VTAP VSS sky130_fd_pr__res_high_po w=0.69 l=9.5

* ---- R_bot: 120 u from VTAP to VSS (15 x 8) ----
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
