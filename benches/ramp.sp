ramp: BOD and BOD_IO through a 10 us VDDA ramp from zero, three rail cases
.include $ROOT/spice/khatrip.sp

* CASES
* a: rail 1.8 V, PRESET low
* b: rail 1.5 V, PRESET low
* c: rail 1.5 V, PRESET high from power-up, as a flop that powers up at 1
* VDDIO is at 3.3 V from t = 0 in cases a and c. In case b it stays at zero until the monitor is
* ready and then ramps up in 10 us.

.param t_ramp_start = 1u
.param t_ramp = 10u
.param rail_a = 1.8
.param rail_bc = 1.5
.param io_hi = 3.3
.param t_io_start = 30u

* SUPPLIES
Vvdda_a vsa 0 pulse(0 {vdd} {t_ramp_start} {t_ramp} {t_ramp} 1 2)
Rvdda_a vsa VDDA_A 10
Cvdda_a VDDA_A 0 100n
Vvdda_b vsb 0 pulse(0 {vdd} {t_ramp_start} {t_ramp} {t_ramp} 1 2)
Rvdda_b vsb VDDA_B 10
Cvdda_b VDDA_B 0 100n
Vvdda_c vsc 0 pulse(0 {vdd} {t_ramp_start} {t_ramp} {t_ramp} 1 2)
Rvdda_c vsc VDDA_C 10
Cvdda_c VDDA_C 0 100n

Vrail_a rsa 0 dc {rail_a}
Rrail_a rsa VCCD_A 10
Crail_a VCCD_A 0 10n
Vrail_bc rsbc 0 dc {rail_bc}
Rrail_b rsbc VCCD_B 10
Crail_b VCCD_B 0 10n
Rrail_c rsbc VCCD_C 10
Crail_c VCCD_C 0 10n

* I/O RAILS
Vvddio_ac ios 0 dc {io_hi}
Rvddio_a ios VDDIO_A 10
Cvddio_a VDDIO_A 0 10n
Rvddio_c ios VDDIO_C 10
Cvddio_c VDDIO_C 0 10n
Vvddio_b iosb 0 pwl(0 0 {t_io_start} 0 {t_io_start+t_ramp} {io_hi})
Rvddio_b iosb VDDIO_B 10
Cvddio_b VDDIO_B 0 10n

* CODE 16 AND PRESET
Rt4_a VCCD_A T4_A 1k
Rt4_b VCCD_B T4_B 1k
Rt4_c VCCD_C T4_C 1k
Rlo_a LO_A 0 1k
Rlo_b LO_B 0 1k
Rlo_c LO_C 0 1k
Rpre_a PRE_A 0 1k
Rpre_b PRE_B 0 1k
Rpre_c VCCD_C PRE_C 1k

xa VDDA_A VDDIO_A VCCD_A 0 LO_A LO_A LO_A LO_A T4_A PRE_A BOD_A BOD_IO_A RDY_A khatrip
xb VDDA_B VDDIO_B VCCD_B 0 LO_B LO_B LO_B LO_B T4_B PRE_B BOD_B BOD_IO_B RDY_B khatrip
xc VDDA_C VDDIO_C VCCD_C 0 LO_C LO_C LO_C LO_C T4_C PRE_C BOD_C BOD_IO_C RDY_C khatrip

* NEXT STAGE
* a standard-cell input and its wire
Cbod_a BOD_A 0 10f
Cbod_b BOD_B 0 10f
Cbod_c BOD_C 0 10f
Cbodio_a BOD_IO_A 0 10f
Cbodio_b BOD_IO_B 0 10f
Cbodio_c BOD_IO_C 0 10f
Crdy_a RDY_A 0 10f
Crdy_b RDY_B 0 10f
Crdy_c RDY_C 0 10f

.save v(BOD_A) v(BOD_B) v(BOD_C) v(VCCD_A) v(VCCD_B) v(VCCD_C) v(VDDA_A) v(BOD_IO_A)
+ v(VDDIO_B) v(BOD_IO_B)
* KLU takes a third off the time of this netlist, with the same waveforms
.options klu
.control
set num_threads=1
* a 100 ns cap gives the settling times within 4 ns of a 20 ns one, the edges setting their own steps
tran 20n 60u 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata ramp_wave.txt v(VDDA_A) v(VCCD_A) v(BOD_A) v(VCCD_B) v(BOD_B) v(VCCD_C) v(BOD_C) v(BOD_IO_A) v(VDDIO_B) v(BOD_IO_B)
.endc
.end
