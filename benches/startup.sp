startup: bandgap start-up from all nodes at zero through a 10 us VDDA ramp
.include $ROOT/spice/khatrip.sp

* SUPPLIES
.param t_ramp_start = 1u
.param t_ramp = 10u
.param t_end = 60u

Vvdda vsa 0 pulse(0 {vdd} {t_ramp_start} {t_ramp} {t_ramp} 1 2)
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

.save v(VDDA) v(x1.VREF) v(x1.READY)
* KLU takes about a quarter off the time of this netlist
.options klu
.control
set num_threads=1
tran 10n 60u 0 50n uic

* 1 % BAND ABOUT THE FINAL VALUE
let npts = length(v(x1.VREF))
let vfinal = v(x1.VREF)[npts-1]
let vdda_final = v(VDDA)[npts-1]
let vhi = vfinal*1.01
let vlo = vfinal*0.99
let vrdy = vdda_final/2

* SENTINELS
* A failed meas keeps the old value, so each starts at a value it cannot take.
let t_up = -1
let t_dn = -1
let t_rdy = -1
let t_rdy_last = -1

* CROSSINGS
* t_dn is missing when VREF never overshoots by 1 %
meas tran t_up when v(x1.VREF)=vlo rise=last
meas tran t_dn when v(x1.VREF)=vhi fall=last
meas tran t_rdy when v(x1.READY)=vrdy rise=1
meas tran t_rdy_last when v(x1.READY)=vrdy rise=last

* RESULT
* Nothing is printed unless VREF is sane and rose into the band, so a bad start fails the row
* as missing. settle_us counts from the ramp's start rather than its end, which is stricter,
* and is never clamped at zero. ready_us is printed only when READY rose exactly once.
let ok = 1
if vfinal < 1.1
  let ok = 0
end
if vfinal > 1.35
  let ok = 0
end
if t_up < 0
  let ok = 0
end
if ok > 0
  * last entry into the band
  let t_in = t_up
  if t_dn > t_up
    let t_in = t_dn
  end
  let settle_us = (t_in - 1e-6)*1e6
  echo "settle_us = $&settle_us"
  echo "vref_final_v = $&vfinal"
  if t_rdy > 0
    if t_rdy_last = t_rdy
      let ready_us = (t_rdy - 1e-6)*1e6
      let ready_margin_us = (t_rdy - t_in)*1e6
      echo "ready_us = $&ready_us"
      echo "ready_margin_us = $&ready_margin_us"
    end
  end
else
  echo "startup: VREF did not settle into a sane band (vfinal = $&vfinal); no figure"
end
.endc
.end
