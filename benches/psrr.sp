psrr: supply rejection from VDDA to VREF and to the falling trip referred to the rail
.include $ROOT/spice/khatrip.sp

* SUPPLIES
* VDDA has 1 Ohm and no decoupling, so the ripple reaches the pins at every frequency. Each
* transfer is taken against the pin's own voltage.
Vvdda vs 0 dc {vdd} ac 0
Rvdda vs VDDA 1
Vrail rs 0 dc 1.62 ac 0
Rrail rs VCCD 10
Crail VCCD 0 10n

* I/O RAIL
* its threshold is not judged here
Vvddio vddio_src 0 dc 3.3
Rvddio vddio_src VDDIO 10
Cvddio VDDIO 0 10n

* CODE 16, PRESET HIGH
* PRESET holds the comparator in its rail-good state (no hysteresis current), so it is
* linear at the falling trip
Rt4 VCCD T4 1k
Rlo LO 0 1k
Rpre VCCD PRE 1k
x1 VDDA VDDIO VCCD 0 LO LO LO LO T4 PRE BOD BOD_IO RDY khatrip
Cbod BOD 0 10f
Cbodio BOD_IO 0 10f
Crdy RDY 0 10f

* KLU takes about a quarter off the time of this netlist
.options klu
.control
set num_threads=1
op
let vref_op = v(x1.VREF)
if vref_op < 1.1
  echo "psrr: reference not started (VREF = $&vref_op V); no figure"
  quit
end
if vref_op > 1.35
  echo "psrr: reference not started (VREF = $&vref_op V); no figure"
  quit
end

* TRIP POINT
* the comparator's second stage O2 (0 / VDDA) decides; its mid-swing crossing is the trip.
* Values cross plots as variables, since each analysis starts a plot of its own.
let mid = v(VDDA)/2
set mid = "$&mid"
* three sweeps close in on the switching point, at 2 mV, 50 uV and 5 uV
dc Vrail 1.50 1.75 2m
let rail_coarse = -1
meas dc rail_coarse when v(x1.xcmp.O2)=$mid cross=1
if rail_coarse < 0
  echo "psrr: the comparator never crosses mid-swing over 1.50-1.75 V; no figure"
  quit
end
let rail_lo = rail_coarse - 2m
let rail_hi = rail_coarse + 2m
set rail_lo = "$&rail_lo"
set rail_hi = "$&rail_hi"
dc Vrail $rail_lo $rail_hi 50u
let rail_medium = -1
meas dc rail_medium when v(x1.xcmp.O2)=$mid cross=1
if rail_medium < 0
  echo "psrr: no switching point within 2 mV of the coarse one; no figure"
  quit
end
let rail_lo = rail_medium - 50u
let rail_hi = rail_medium + 50u
set rail_lo = "$&rail_lo"
set rail_hi = "$&rail_hi"
dc Vrail $rail_lo $rail_hi 5u
let rail_fine = -1
meas dc rail_fine when v(x1.xcmp.O2)=$mid cross=1
if rail_fine < 0
  echo "psrr: no fine trip point; no figure"
  quit
end
set rail_fine = "$&rail_fine"
alter Vrail dc = $rail_fine
op
let o2_share = v(x1.xcmp.O2)/v(VDDA)
if o2_share < 0.2
  echo "psrr: comparator not linear at the trip (O2 = $&o2_share of VDDA); no figure"
  quit
end
if o2_share > 0.8
  echo "psrr: comparator not linear at the trip (O2 = $&o2_share of VDDA); no figure"
  quit
end

* TRANSFERS
alter @Vvdda[acmag] = 1
ac dec 20 1k 10Meg
set from_vdda = $curplot
let h_ref = v(x1.VREF)/v(VDDA)
let h_o2 = v(x1.xcmp.O2)/v(VDDA)
alter @Vvdda[acmag] = 0
alter @Vrail[acmag] = 1
ac dec 20 1k 10Meg
let h_o2 = v(x1.xcmp.O2)/v(VCCD)
let rej_ref = -db({$from_vdda}.h_ref)
let rej_trip = -db({$from_vdda}.h_o2/h_o2)
let ref_worst_db = vecmin(rej_ref)
let trip_worst_db = vecmin(rej_trip)
meas ac ref_100k_db find rej_ref at=100k
meas ac ref_1m_db find rej_ref at=1Meg
meas ac trip_100k_db find rej_trip at=100k
meas ac trip_1m_db find rej_trip at=1Meg
echo "ref_worst_db = $&ref_worst_db"
echo "trip_worst_db = $&trip_worst_db"
echo "ref_100k_db = $&ref_100k_db"
echo "ref_1m_db = $&ref_1m_db"
echo "trip_100k_db = $&trip_100k_db"
echo "trip_1m_db = $&trip_1m_db"
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt rej_ref rej_trip

* DC
tf v(x1.VREF) Vvdda
let dc_ref = transfer_function
set dc_ref = "$&dc_ref"
tf v(x1.xcmp.O2) Vvdda
let dc_o2_vdda = transfer_function
set dc_o2_vdda = "$&dc_o2_vdda"
tf v(x1.xcmp.O2) Vrail
let ref_dc_db = -db(abs($dc_ref))
let trip_dc_db = -db(abs($dc_o2_vdda/transfer_function))
echo "ref_dc_db = $&ref_dc_db"
echo "trip_dc_db = $&trip_dc_db"
echo "trip_rail_v = $rail_fine"
.endc
.end
