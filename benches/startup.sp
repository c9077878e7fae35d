startup: bandgap start-up from all nodes at zero through a 10 us VDDA ramp
* The whole monitor (top khatrip, all seven leaf blocks, so VBP, VREF and READY carry their real
* loads) starts with every node at 0 V (uic). VDDA ramps 0 -> {vdd} in 10 us after 1 us through
* 10 Ohm into 100 nF of decoupling; the core rail is at {vccd} through 10 Ohm, trim code 16,
* PRESET low through 1 kOhm.
* startup.settle_us: time from the ramp's start until VREF last enters the band of +-1 % about
* its final value (VREF at 60 us, 50 us after the ramp's end). Counting from the ramp's start
* rather than its end is the stricter reading of the row "reference within 1 % after a 10 us
* VDDA ramp from zero": the figure is never clamped at zero, and a value <= 20 us also means
* settled within 10 us of the ramp's end.
* Also printed: startup.ready_us (READY rising through VDDA/2, from the ramp's start) and
* startup.ready_margin_us (READY's rise minus VREF's settling: must be > 0, DR-8).
.include $ROOT/spice/khatrip.sp

.param t_ramp_start = 1u
.param t_ramp = 10u
.param t_end = 60u

Vvdda vsa 0 pulse(0 {vdd} {t_ramp_start} {t_ramp} {t_ramp} 1 2)
Rvdda vsa VDDA 10
Cvdda VDDA 0 100n
Vrail rs 0 dc {vccd}
Rrail rs VCCD 10
Crail VCCD 0 10n
Rt4 VCCD T4 1k
Rlo LO 0 1k
Rpre PRE 0 1k
x1 VDDA VCCD 0 LO LO LO LO T4 PRE BOD RDY khatrip
* next stage: a standard-cell input and its wire on each output (~10 fF)
Cbod BOD 0 10f
Crdy RDY 0 10f

.save v(VDDA) v(x1.VREF) v(x1.READY)
.control
set num_threads=1
tran 10n 60u 0 50n uic
let npts = length(v(x1.VREF))
let vfinal = v(x1.VREF)[npts-1]
let vdda_final = v(VDDA)[npts-1]
let vhi = vfinal*1.01
let vlo = vfinal*0.99
let vrdy = vdda_final/2
* sentinels: a failed meas keeps the old value, so each starts at a value it cannot take
let t_up = -1
let t_dn = -1
let t_rdy = -1
let t_rdy_last = -1
* last entry into the band: the later of the last upward crossing of vlo and the last
* downward crossing of vhi (none if VREF never overshoots by 1 %)
meas tran t_up when v(x1.VREF)=vlo rise=last
meas tran t_dn when v(x1.VREF)=vhi fall=last
meas tran t_rdy when v(x1.READY)=vrdy rise=1
meas tran t_rdy_last when v(x1.READY)=vrdy rise=last
* the band and the final value must be sane, VREF must have risen into the band, and READY
* must rise exactly once; otherwise nothing is printed (the row then fails as missing)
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
