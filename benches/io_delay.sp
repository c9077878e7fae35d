io_delay: BOD_IO delay of the whole khatrip for a VDDIO step to 35 mV below its falling trip
.include $ROOT/spice/khatrip.sp

* VDDIO PROFILE
* 2.95 V is above the highest release that the I/O trip and hysteresis rows allow, so the
* I/O comparator starts good
.param t_hold = 40u
.param r_hi = 3.3
* pass 1, 300 mV at 2 mV/us
.param r_a = 2.95
.param r_b = 2.65
.param t_move = 5u
.param t_ramp = 150u
.param t_settle = 15u

* SUPPLIES
Vvdda vdda_src 0 pwl(0 0 1u 0 11u {vdd})
Rvdda vdda_src VDDA 10
Cvdda VDDA 0 100n
Vvccd vccd_src 0 dc 1.8
Rvccd vccd_src VCCD 10
Cvccd VCCD 0 10n

* I/O RAIL
* 10 Ohm into 1 nF keeps the 100 ns edge of the step at the pin
Vvddio vddio_src 0 pwl(0 {r_hi} {t_hold} {r_hi} {t_hold+t_move} {r_a} {t_hold+t_move+t_settle}
+ {r_a} {t_hold+t_move+t_settle+t_ramp} {r_b})
Rvddio vddio_src VDDIO 10
Cvddio VDDIO 0 1n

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

.save v(VDDIO) v(VCCD) v(BOD_IO)
* KLU takes about a quarter off the time of this netlist
.options method=gear klu
.control
set num_threads=1
* Values carried between passes are variables, because vectors stay in their transient's plot.
set ok = 1

* PASS 1, COARSE TRIP
tran 20n 200u 0 200n
let biox = v(BOD_IO) - 0.5 * v(VCCD)
let pre1 = -1
let trip_a = -1
meas tran pre1 find v(BOD_IO) at=39u
meas tran trip_a find v(VDDIO) when biox=0 rise=1 td=40u
if pre1 > 0.3
  echo "io_delay: BOD_IO not released before the coarse ramp (BOD_IO = $&pre1 V)"
  set ok = 0
end
if trip_a < 2.65
  echo "io_delay: no falling trip found on the coarse ramp"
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
  let biox = v(BOD_IO) - 0.5 * v(VCCD)
  let pre2 = -1
  let trip = -1
  meas tran pre2 find v(BOD_IO) at=60u
  meas tran trip find v(VDDIO) when biox=0 rise=1 td=60u
  if pre2 > 0.3
    echo "io_delay: BOD_IO high before the fine ramp (BOD_IO = $&pre2 V)"
    set ok = 0
  end
  if trip < $rb_v
    echo "io_delay: no falling trip found on the fine ramp"
    set ok = 0
  end
  let ra = trip + 0.030
  let rb = trip - 0.035
  set trip_v = "$&trip"
  set ra_v = "$&ra"
  set rb_v = "$&rb"
end

* PASS 3, STEP
* from 30 mV above the trip, inside the hysteresis, to 35 mV below with a 100 ns edge
if $ok > 0
  alterparam r_a = $ra_v
  alterparam r_b = $rb_v
  alterparam t_ramp = 100n
  reset
  * The edges set their own steps, so a 200 ns cap over the quiet hold serves, as in the delay
  * bench.
  tran 5n 66u 0 200n
  let biox = v(BOD_IO) - 0.5 * v(VCCD)
  let pre3 = -1
  let t_cross = -1
  let t_bod = -1
  meas tran pre3 find v(BOD_IO) at=59.9u
  meas tran t_cross when v(VDDIO)=$trip_v fall=1 td=60u
  meas tran t_bod when biox=0 rise=1 td=60u
  if pre3 > 0.3
    echo "io_delay: BOD_IO high before the step (BOD_IO = $&pre3 V)"
    set ok = 0
  end
  if t_cross < 60u
    echo "io_delay: VDDIO never crossed the trip"
    set ok = 0
  end
  if t_bod < t_cross
    echo "io_delay: BOD_IO did not rise after the step"
    set ok = 0
  end
end

* RESULT
if $ok > 0
  let trip_us = (t_bod - t_cross) * 1e6
  echo "io_delay: coarse trip $trip_a_v V, fine trip $trip_v V"
  echo "trip_us = $&trip_us"
else
  echo "io_delay: measurement failed, no figure printed"
end
.endc
.end
