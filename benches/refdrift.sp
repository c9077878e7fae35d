refdrift: bandgap reference over -40..125 C, box method
.include $ROOT/spice/khatrip.sp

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
* Results live in the const plot, which survives each transient's plot.
setplot const
let temps = vector(14)
let vrefs = vector(14)
let temps[0] = 27
let k = 1
while k < 14
  let temps[k] = -40 + (k-1)*13.75
  let k = k + 1
end

* TEMPERATURE POINTS
* A transient from a VDDA ramp at each point, because a DC sweep can land on the core's
* zero-current state.
let k = 0
let bad = 0
echo "refdrift: temperature points"
print temps
while k < 14
  let tc = const.temps[k]
  option temp=$&tc
  tran 50n 40u 0 200n uic
  let vm = -1
  meas tran vm avg v(x1.VREF) from=35u to=40u
  let const.vrefs[k] = vm
  if vm < 1.1
    let const.bad = 1
  end
  if vm > 1.35
    let const.bad = 1
  end
  setplot const
  let k = k + 1
end

* BOX METHOD
setplot const
if bad = 0
  let vmax = vecmax(vrefs)
  let vmin = vecmin(vrefs)
  let v27 = vrefs[0]
  let ppm_per_c = (vmax - vmin)/v27/165*1e6
  echo "ppm_per_c = $&ppm_per_c"
  echo "vref27_v = $&v27"
  print temps vrefs
else
  echo "refdrift: a temperature point did not settle to a sane VREF; no figure"
  print temps vrefs
end
.endc
.end
