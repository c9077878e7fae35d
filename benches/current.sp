current: steady-state supply currents of khatrip at trim code 0 (vdda_current, divider_current)
* The whole top from a transient: VDDA ramps 0 -> {vdd} in 10 us through its source impedance
* with VCCD at the corner's rail, then settles to 200 us (start-up, READY delay and the
* comparator's decision are over by ~30-40 us); currents are averaged over 180-200 us.
* Code 0 (every trim bit low, every segment shorted) is the divider's largest current (DR-12).
* The trim pins, PRESET (low) come from sky130_fd_sc_hd buffers on VCCD, as the trim logic
* drives them with trim_en low; BOD and RDY are loaded by sc_hd buffer inputs.
* divider_ua: the divider's own VCCD current is the current of its bottom string R_bot: VTAP
* feeds only the comparator's MOS gate (no DC current), so R_bot carries the whole divider
* current; the kit resistor's body current is read at the last unit above VSS,
* @r.xdut.xdiv.xb14.xu7.rbody[i]. The VCCD feed's total current is printed beside it
* (divider + down-shifters + buffers) for reference.

.include $ROOT/spice/khatrip.sp

vvdda  vdda_s 0 pwl(0 0 10u {vdd})
rvdda  vdda_s vdda_p 1
vpvdda vdda_p VDDA 0
vvccd  vccd_s 0 {vccd}
rvccd  vccd_s vccd_p 1
vpvccd vccd_p VCCD 0

* trim code 0 and PRESET low through sc_hd buffers on VCCD
vlo lo 0 0
xbt0 lo 0 0 VCCD VCCD TRIM0  sky130_fd_sc_hd__buf_2
xbt1 lo 0 0 VCCD VCCD TRIM1  sky130_fd_sc_hd__buf_2
xbt2 lo 0 0 VCCD VCCD TRIM2  sky130_fd_sc_hd__buf_2
xbt3 lo 0 0 VCCD VCCD TRIM3  sky130_fd_sc_hd__buf_2
xbt4 lo 0 0 VCCD VCCD TRIM4  sky130_fd_sc_hd__buf_2
xbpr lo 0 0 VCCD VCCD PRESET sky130_fd_sc_hd__buf_2

xdut VDDA VCCD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PRESET BOD RDY khatrip

* next stage: the trim logic's synchroniser inputs
xlbod BOD 0 0 VCCD VCCD bod_l sky130_fd_sc_hd__buf_1
xlrdy RDY 0 0 VCCD VCCD rdy_l sky130_fd_sc_hd__buf_1

.save i(vpvdda) i(vpvccd) @r.xdut.xdiv.xb14.xu7.rbody[i] v(BOD) v(RDY) v(xdut.VTAP)
+ v(xdut.VREF)

.control
set num_threads=1
tran 0.1u 200u
meas tran ivdda avg i(vpvdda) from=180u to=200u
meas tran ivccd avg i(vpvccd) from=180u to=200u
meas tran idiv avg @r.xdut.xdiv.xb14.xu7.rbody[i] from=180u to=200u
meas tran vref find v(xdut.VREF) at=200u
meas tran rdy find v(RDY) at=200u
let vdda_ua = ivdda * 1e6
let vccd_ua = ivccd * 1e6
let divider_ua = abs(idiv) * 1e6
echo "VREF $&vref V, RDY $&rdy V, VCCD feed $&vccd_ua uA"
echo "vdda_ua = $&vdda_ua"
echo "divider_ua = $&divider_ua"
.endc
.end
