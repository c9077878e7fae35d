io_tied: falling I/O trip of the whole khatrip with VDDIO tied to VDDA, VDDA falling from {vdd}
.include $ROOT/spice/khatrip.sp

* VDDA PROFILE
* Power-up, a hold for RDY, a fall from {vdd} to r_a in t_move, a settle and a ramp to r_b.
.param t_hold = 40u
* pass 1, 50 us to 2.95 V, then 300 mV at 2 mV/us
.param r_a = 2.95
.param r_b = 2.65
.param t_move = 50u
.param t_settle = 1u
.param t_ramp = 150u

* SUPPLIES
* one source for VDDA and VDDIO, because the two pins share a net
Vvdda vdda_src 0 pwl(0 0 1u 0 11u {vdd} {t_hold} {vdd} {t_hold+t_move} {r_a}
+ {t_hold+t_move+t_settle} {r_a} {t_hold+t_move+t_settle+t_ramp} {r_b})
Rvdda vdda_src VDDA 10
Cvdda VDDA 0 100n
Vvccd vccd_src 0 dc 1.8
Rvccd vccd_src VCCD 10
Cvccd VCCD 0 10n

* CODE 16, PRESET LOW
Rt4 VCCD T4 1k
Rlo LO 0 1k
Rpre PRE 0 1k
x1 VDDA VDDA VCCD 0 LO LO LO LO T4 PRE BOD BOD_IO RDY khatrip

* NEXT STAGE
* a standard-cell input and its wire
Cbod BOD 0 10f
Cbodio BOD_IO 0 10f
Crdy RDY 0 10f

.save v(VDDA) v(VCCD) v(BOD) v(BOD_IO) v(RDY)
* KLU takes about a quarter off the time of this netlist
.options method=gear klu
.control
set num_threads=1
* Values carried between passes are variables, because vectors stay in their transient's plot.
set ok = 1

* PASS 1, COARSE TRIP
tran 20n 245u 0 200n
let biox = v(BOD_IO) - 0.5 * v(VCCD)
let rdyx = v(RDY) - 0.7 * v(VCCD)
let pre1 = -1
let rdy1 = -1
let t_rdy1 = -1
let trip_a = -1
meas tran pre1 find v(BOD_IO) at=39u
meas tran rdy1 find rdyx at=39u
meas tran t_rdy1 when rdyx=0 rise=1
meas tran trip_a find v(VDDA) when biox=0 rise=1 td=40u
if pre1 > 0.3
  echo "io_tied: BOD_IO not released before VDDA falls (BOD_IO = $&pre1 V)"
  set ok = 0
end
if rdy1 < 0
  echo "io_tied: RDY not high before VDDA falls"
  set ok = 0
end
if trip_a < 2.65
  echo "io_tied: no falling I/O trip found on the coarse ramp"
  set ok = 0
end

* RDY on the whole coarse ramp, past the I/O trip, for the record
if $ok > 0
  let t_check = t_rdy1 + 1u
  let rdy_low = 1
  meas tran rdy_low min rdyx from=$&t_check to=245u
  if rdy_low < 0
    let rdy_fall_v = -1
    meas tran rdy_fall_v find v(VDDA) when rdyx=0 fall=1 td=$&t_check
    echo "io_tied: RDY falls at VDDA = $&rdy_fall_v V on the coarse ramp"
  else
    echo "io_tied: RDY holds down to VDDA = 2.65 V"
  end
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
  alterparam t_settle = 15u
  alterparam t_ramp = 160u
  reset
  tran 20n 270u 0 200n
  let biox = v(BOD_IO) - 0.5 * v(VCCD)
  let rdyx = v(RDY) - 0.7 * v(VCCD)
  let pre2 = -1
  let t_rdy = -1
  let t_trip = -1
  let trip = -1
  meas tran pre2 find v(BOD_IO) at=105u
  meas tran t_rdy when rdyx=0 rise=1
  meas tran t_trip when biox=0 rise=1 td=40u
  meas tran trip find v(VDDA) when biox=0 rise=1 td=40u
  if pre2 > 0.3
    echo "io_tied: BOD_IO high before the fine ramp (BOD_IO = $&pre2 V)"
    set ok = 0
  end
  if t_rdy < 0
    echo "io_tied: RDY never rose"
    set ok = 0
  end
  if trip < $rb_v
    echo "io_tied: no falling I/O trip found on the fine ramp"
    set ok = 0
  end
  set trip_v = "$&trip"
end

* BOD'S RELEASE AT POWER-UP, FOR THE RECORD
if $ok > 0
  let bodx = v(BOD) - 0.3 * v(VCCD)
  let bod_pre = 1
  meas tran bod_pre find bodx at=39u
  if bod_pre < 0
    let t_bod = -1
    meas tran t_bod when bodx=0 fall=1
    let skew_ns = (t_bod - t_rdy) * 1e9
    echo "io_tied: BOD released $&skew_ns ns after RDY rose"
  end
end

* WRONG STATES
* Entries into a wrong state from 1 us after RDY's rise to the I/O trip. RDY not above 70 % of
* VCCD and BOD not below 30 % are both wrong, so an undecided output counts. The window opens
* 1 us late, the trip-delay limit, because BOD's release at power-up passes through the
* comparator's output gate and so follows RDY's rise by some tens of ns.
if $ok > 0
  let t_from = t_rdy + 1u
  let bad = (v(RDY) lt 0.7 * v(VCCD)) or (v(BOD) gt 0.3 * v(VCCD))
  let n = length(bad)
  let t_now = time[1,n-1]
  let t_before = time[0,n-2]
  let in_now = (t_now ge t_from) and (t_now le t_trip)
  let in_before = (t_before ge t_from) and (t_before le t_trip)
  let entry = in_now * bad[1,n-1] * (1 - in_before * bad[0,n-2])
  let wrong_states = floor(mean(entry) * length(entry) + 0.5)
end

* RESULT
if $ok > 0
  echo "io_tied: coarse trip $trip_a_v V, fine trip $trip_v V, RDY rose at $&t_rdy s"
  echo "io_trip_v = $&trip"
  echo "wrong_states = $&wrong_states"
else
  echo "io_tied: measurement failed, no figure printed"
end
.endc
.end
