vdda_step: BOD through fast VDDA steps inside 2.7-3.6 V, rail below every trip and above every release
.include $ROOT/spice/khatrip.sp

* STEP TIMES AND LEVELS
.param t_up = 40u
.param t_hold = 15u
.param v_lo = 2.7
.param v_hi = 3.6
.param e1 = 100n
.param e2 = 1u
.param t0 = {t_up}
.param t1 = {t_up + 6*t_hold}

* VDDA
* Every ordered pair of {vdd}, 2.7 and 3.6 V, with 100 ns and then 1 us edges. 1 Ohm into
* 10 nF keeps the source's edge at the pins.
Vvdda vs 0 pwl(0 0 1u 0 11u {vdd}
+ {t0} {vdd} {t0+e1} {v_lo}
+ {t0+t_hold} {v_lo} {t0+t_hold+e1} {v_hi}
+ {t0+2*t_hold} {v_hi} {t0+2*t_hold+e1} {vdd}
+ {t0+3*t_hold} {vdd} {t0+3*t_hold+e1} {v_hi}
+ {t0+4*t_hold} {v_hi} {t0+4*t_hold+e1} {v_lo}
+ {t0+5*t_hold} {v_lo} {t0+5*t_hold+e1} {vdd}
+ {t1} {vdd} {t1+e2} {v_lo}
+ {t1+t_hold} {v_lo} {t1+t_hold+e2} {v_hi}
+ {t1+2*t_hold} {v_hi} {t1+2*t_hold+e2} {vdd}
+ {t1+3*t_hold} {vdd} {t1+3*t_hold+e2} {v_hi}
+ {t1+4*t_hold} {v_hi} {t1+4*t_hold+e2} {v_lo}
+ {t1+5*t_hold} {v_lo} {t1+5*t_hold+e2} {vdd}
+ {t1+6*t_hold} {vdd})
Rvdda vs VDDA 1
Cvdda VDDA 0 10n

* RAILS
* 1.54 V is 50 mV under the lowest trip the trip row allows, and 1.72 V is above the highest
* release that the trip and hysteresis rows allow (1.65 + 0.04 V).
Vrail_lo rl 0 dc 1.54
Rrail_lo rl VCCD_L 10
Crail_lo VCCD_L 0 10n
Vrail_hi rh 0 dc 1.72
Rrail_hi rh VCCD_H 10
Crail_hi VCCD_H 0 10n

* I/O RAIL
* its threshold is not judged here
Vvddio vddio_src 0 dc 3.3
Rvddio_L vddio_src VDDIO_L 10
Cvddio_L VDDIO_L 0 10n
Rvddio_H vddio_src VDDIO_H 10
Cvddio_H VDDIO_H 0 10n

* CODE 16, PRESET LOW
Rt4_l VCCD_L T4_L 1k
Rt4_h VCCD_H T4_H 1k
Rlo_l LO_L 0 1k
Rlo_h LO_H 0 1k

xl VDDA VDDIO_L VCCD_L 0 LO_L LO_L LO_L LO_L T4_L LO_L BOD_L BOD_IO_L RDY_L khatrip
xh VDDA VDDIO_H VCCD_H 0 LO_H LO_H LO_H LO_H T4_H LO_H BOD_H BOD_IO_H RDY_H khatrip
Cbod_l BOD_L 0 10f
Cbod_h BOD_H 0 10f
Cbodio_l BOD_IO_L 0 10f
Cbodio_h BOD_IO_H 0 10f
Crdy_l RDY_L 0 10f
Crdy_h RDY_H 0 10f

.save v(VDDA) v(VCCD_L) v(BOD_L) v(VCCD_H) v(BOD_H) v(xh.VREF) v(xh.VBP) v(RDY_H)
* KLU takes about a quarter off the time of this netlist
.options klu
.control
set num_threads=1
* a 200 ns cap gives the same counts and VREF's excursions within 0.03 mV of a 50 ns one, the
* edges setting their own steps
tran 20n 310u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata vdda_step_wave.txt v(VDDA) v(VCCD_L) v(BOD_L) v(VCCD_H) v(BOD_H) v(xh.VREF) v(xh.VBP) v(RDY_H)
.endc
.end
