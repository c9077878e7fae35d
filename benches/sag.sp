sag: bandgap reference change as VDDA sags from 3.3 V to 2.7 V
.include $ROOT/spice/khatrip.sp

* SUPPLIES
* ramp to the corner's VDDA, then 3.3 V, then 3 mV/us down to 2.7 V
.param v_hi = 3.3
.param v_lo = 2.7
Vvdda vsa 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd} 60u {v_hi} 100u {v_hi} 300u {v_lo} 380u {v_lo})
Rvdda vsa VDDA 10
Cvdda VDDA 0 100n
Vrail rs 0 dc {vccd}
Rrail rs VCCD 10
Crail VCCD 0 10n

* I/O RAIL
* its threshold is not judged here
Vvddio vddio_src 0 dc 3.3
Rvddio vddio_src VDDIO 10
Cvddio VDDIO 0 10n

* CODE 16, PRESET LOW
Rt4 VCCD T4 1k
Rlo LO 0 1k
Rpre PRE 0 1k
x1 VDDA VDDIO VCCD 0 LO LO LO LO T4 PRE BOD BOD_IO RDY khatrip

* NEXT STAGE
* a standard-cell input and its wire
Cbod BOD 0 10f
Cbodio BOD_IO 0 10f
Crdy RDY 0 10f

.save v(VDDA) v(x1.VREF)
* KLU takes about a quarter off the time of this netlist
.options klu
.control
set num_threads=1
tran 50n 380u 0 200n uic

* PLATEAU MEANS
let v_at_hi = -1
let v_at_lo = -1
let vdda_hi = -1
let vdda_lo = -1
meas tran v_at_hi avg v(x1.VREF) from=80u to=100u
meas tran v_at_lo avg v(x1.VREF) from=360u to=380u
meas tran vdda_hi avg v(VDDA) from=80u to=100u
meas tran vdda_lo avg v(VDDA) from=360u to=380u

* RESULT
* printed only from measures that ran and a reference that started
let ok = 1
if v_at_hi < 1.1
  let ok = 0
end
if v_at_hi > 1.35
  let ok = 0
end
if v_at_lo < 0
  let ok = 0
end
if ok > 0
  let vref_shift_pct = 100*(v_at_lo - v_at_hi)/v_at_hi
  echo "vref_shift_pct = $&vref_shift_pct"
  echo "vref_hi_v = $&v_at_hi"
  echo "vref_lo_v = $&v_at_lo"
else
  echo "sag: reference not started or a measure failed (v_at_hi = $&v_at_hi); no figure"
end
.endc
.end
