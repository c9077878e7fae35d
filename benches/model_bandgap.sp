model_bandgap: VREF of the bandgap at each temperature, loaded by the whole monitor
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/khatrip.sp

* SUPPLIES
Vvdda vsa 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd})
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
Cbod BOD 0 10f
Cbodio BOD_IO 0 10f
Crdy RDY 0 10f

.save v(x1.VREF)
* KLU takes about a quarter off the time of this netlist
.options klu
.control
set num_threads=1
* Each point starts from zero on the VDDA ramp: a DC sweep of temperature can land on the
* core's zero-current state.
setplot const
* one spare element, because ngspice makes a one-element vector a scalar
let temps = vector(@POINTS@ + 1)
@TEMPS@
let k = 0
while k < @POINTS@
  let tc = const.temps[k]
  option temp=$&tc
  tran 50n 40u 0 200n uic
  let vm = -1
  meas tran vm avg v(x1.VREF) from=35u to=40u
  echo "vref_point $&k $&tc $&vm"
  setplot const
  let k = k + 1
end
.endc
.end
