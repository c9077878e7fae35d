delay: trip delay of the whole khatrip for a rail step to 20 mV below its falling trip
.include $ROOT/spice/khatrip.sp

* RAIL PROFILE
* 1.75 V is above both thresholds, so the comparator starts good
.param t_hold = 40u
.param r_hi = 1.75
* pass 1, 300 mV at 2 mV/us
.param r_a = 1.75
.param r_b = 1.45
.param t_move = 5u
.param t_ramp = 150u
.param t_settle = 15u

* SUPPLIES
Vvdda vdda_src 0 pwl(0 0 1u 0 11u {vdd})
Rvdda vdda_src VDDA 10
Cvdda VDDA 0 100n
Vrail rail_src 0 pwl(0 {r_hi} {t_hold} {r_hi} {t_hold+t_move} {r_a} {t_hold+t_move+t_settle}
+ {r_a} {t_hold+t_move+t_settle+t_ramp} {r_b})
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
x1 VDDA VDDIO VCCD 0 LO LO LO LO T4 PRE BOD BOD_IO RDY khatrip

* NEXT STAGE
* a standard-cell input and its wire
Cbod BOD 0 10f
Cbodio BOD_IO 0 10f
Crdy RDY 0 10f

.save v(VCCD) v(BOD) v(RDY)
* KLU takes about a quarter off the time of this netlist
.options method=gear klu
.control
set num_threads=1
* Values carried between passes are variables, because vectors stay in their transient's plot.
set ok = 1

* PASS 1, COARSE TRIP
tran 20n 200u 0 200n
let bodx = v(BOD) - 0.5 * v(VCCD)
let pre1 = -1
let trip_a = -1
meas tran pre1 find v(BOD) at=39u
meas tran trip_a find v(VCCD) when bodx=0 rise=1 td=40u
if pre1 > 0.3
  echo "delay: BOD not released before the coarse ramp (BOD = $&pre1 V)"
  set ok = 0
end
if trip_a < 1.3
  echo "delay: no falling trip found on the coarse ramp"
  set ok = 0
end
let ra = trip_a + 0.012
let rb = trip_a - 0.004
set trip_a_v = "$&trip_a"
set ra_v = "$&ra"
set rb_v = "$&rb"

* PASS 2, FINE TRIP
* 0.1 mV/us from 12 mV above the coarse trip, so the ramp's lag stays under 0.5 mV
if $ok > 0
  alterparam r_a = $ra_v
  alterparam r_b = $rb_v
  alterparam t_ramp = 160u
  reset
  tran 20n 225u 0 200n
  let bodx = v(BOD) - 0.5 * v(VCCD)
  let pre2 = -1
  let trip = -1
  meas tran pre2 find v(BOD) at=60u
  meas tran trip find v(VCCD) when bodx=0 rise=1 td=60u
  if pre2 > 0.3
    echo "delay: BOD high before the fine ramp (BOD = $&pre2 V)"
    set ok = 0
  end
  if trip < $rb_v
    echo "delay: no falling trip found on the fine ramp"
    set ok = 0
  end
  let ra = trip + 0.030
  let rb = trip - 0.020
  set trip_v = "$&trip"
  set ra_v = "$&ra"
  set rb_v = "$&rb"
end

* PASS 3, STEP
* from 30 mV above the trip, inside the hysteresis, to 20 mV below with a 100 ns edge
if $ok > 0
  alterparam r_a = $ra_v
  alterparam r_b = $rb_v
  alterparam t_ramp = 100n
  reset
  * The edges set their own steps, so a 200 ns cap over the quiet hold gives the delay within
  * 3 ns of a 10 ns cap (tt, ss_cold, ff_hot at -40, 27 and 125 C).
  tran 5n 66u 0 200n
  let bodx = v(BOD) - 0.5 * v(VCCD)
  let pre3 = -1
  let t_cross = -1
  let t_bod = -1
  meas tran pre3 find v(BOD) at=59.9u
  meas tran t_cross when v(VCCD)=$trip_v fall=1 td=60u
  meas tran t_bod when bodx=0 rise=1 td=60u
  if pre3 > 0.3
    echo "delay: BOD high before the step (BOD = $&pre3 V)"
    set ok = 0
  end
  if t_cross < 60u
    echo "delay: the rail never crossed the trip"
    set ok = 0
  end
  if t_bod < t_cross
    echo "delay: BOD did not rise after the step"
    set ok = 0
  end
end

* RESULT
if $ok > 0
  let trip_us = (t_bod - t_cross) * 1e6
  echo "delay: coarse trip $trip_a_v V, fine trip $trip_v V"
  echo "trip_us = $&trip_us"
else
  echo "delay: measurement failed, no figure printed"
end
.endc
.end
