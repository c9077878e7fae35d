ripple: falling and rising trips with 100 mV of VDDA ripple against a clean VDDA, slow rail ramps
.include $ROOT/spice/khatrip.sp

* RIPPLE
.param freq = 1e6
.param ripple = 0.1
.param t_ripple = 30u
.param t_step = {min(50n, 0.04 / freq)}

* RAIL PROFILE
* 1.5 mV/us down through the trip and back up through the release. The ramp's lag behind the
* comparator's delay is under 1 mV and the same for both copies.
.param r_hi = 1.72
.param r_lo = 1.57
.param t_down = 40u
.param t_ramp = 100u
.param t_bottom = 10u
.param t_end = {t_down + 2*t_ramp + t_bottom + 10u}

* SUPPLIES
* The ripple source sits in series with the clean ramp, 1 Ohm into 1 nF at the pins.
Vvdda_c vsc 0 pwl(0 0 1u 0 11u {vdd})
Rvdda_c vsc VDDA_C 1
Cvdda_c VDDA_C 0 1n
Vvdda_r vsr0 0 pwl(0 0 1u 0 11u {vdd})
Vripple vsr vsr0 sin(0 {ripple} {freq} {t_ripple})
Rvdda_r vsr VDDA_R 1
Cvdda_r VDDA_R 0 1n
Vrail rail_src 0 pwl(0 {r_hi} {t_down} {r_hi} {t_down+t_ramp} {r_lo} {t_down+t_ramp+t_bottom} {r_lo}
+ {t_down+2*t_ramp+t_bottom} {r_hi})
Rrail rail_src VCCD 10
Crail VCCD 0 1n

* I/O RAIL
* its threshold is not judged here
Vvddio vddio_src 0 dc 3.3
Rvddio vddio_src VDDIO 10
Cvddio VDDIO 0 10n

* CODE 16, PRESET LOW
Rt4 VCCD T4 1k
Rlo LO 0 1k
Rpre PRE 0 1k
xc VDDA_C VDDIO VCCD 0 LO LO LO LO T4 PRE BOD_C BOD_IO_C RDY_C khatrip
xr VDDA_R VDDIO VCCD 0 LO LO LO LO T4 PRE BOD_R BOD_IO_R RDY_R khatrip

* NEXT STAGE
Cbod_c BOD_C 0 10f
Cbod_r BOD_R 0 10f
Cbodio_c BOD_IO_C 0 10f
Cbodio_r BOD_IO_R 0 10f
Crdy_c RDY_C 0 10f
Crdy_r RDY_R 0 10f

.save v(VCCD) v(VDDA_R) v(BOD_C) v(BOD_R)
.tran 20n {t_end} 0 {t_step}
* KLU takes about a quarter off the time of this netlist
.options klu
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata ripple_wave.txt v(VCCD) v(VDDA_R) v(BOD_C) v(BOD_R)
.endc
.end
