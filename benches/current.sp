current: steady-state supply currents of khatrip at trim code 0 (vdda_current, divider_current)
.include $ROOT/spice/khatrip.sp

* SUPPLIES
vvdda  vdda_s 0 pwl(0 0 10u {vdd})
rvdda  vdda_s vdda_p 1
vpvdda vdda_p VDDA 0
vvccd  vccd_s 0 {vccd}
rvccd  vccd_s vccd_p 1
vpvccd vccd_p VCCD 0
* the I/O rail, read apart from the core rail
vvddio vddio_s 0 3.3
rvddio vddio_s VDDIO 10

* CODE 0, PRESET LOW
* code 0 shorts every segment, the divider's largest current
vlo lo 0 0
xbt0 lo 0 0 VCCD VCCD TRIM0  sky130_fd_sc_hd__buf_2
xbt1 lo 0 0 VCCD VCCD TRIM1  sky130_fd_sc_hd__buf_2
xbt2 lo 0 0 VCCD VCCD TRIM2  sky130_fd_sc_hd__buf_2
xbt3 lo 0 0 VCCD VCCD TRIM3  sky130_fd_sc_hd__buf_2
xbt4 lo 0 0 VCCD VCCD TRIM4  sky130_fd_sc_hd__buf_2
xbpr lo 0 0 VCCD VCCD PRESET sky130_fd_sc_hd__buf_2

xdut VDDA VDDIO VCCD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PRESET BOD BOD_IO RDY khatrip

* NEXT STAGE
xlbod BOD 0 0 VCCD VCCD bod_l sky130_fd_sc_hd__buf_1
xlrdy RDY 0 0 VCCD VCCD rdy_l sky130_fd_sc_hd__buf_1
xlbio BOD_IO 0 0 VCCD VCCD bodio_l sky130_fd_sc_hd__buf_1

* The divider's current is read as the whole VCCD feed, which holds it and only the leakage of
* the down-shifters and the driving cells, because the divider is drawn and its inner devices
* carry extracted names.
.save i(vpvdda) i(vpvccd) v(BOD) v(RDY) v(xdut.VTAP) v(xdut.VREF)

.control
set num_threads=1
tran 0.1u 200u
* averages after start-up, READY and the first decision
meas tran ivdda avg i(vpvdda) from=180u to=200u
meas tran ivccd avg i(vpvccd) from=180u to=200u
meas tran vref find v(xdut.VREF) at=200u
meas tran rdy find v(RDY) at=200u
let vdda_ua = ivdda * 1e6
let divider_ua = abs(ivccd) * 1e6
echo "VREF $&vref V, RDY $&rdy V"
echo "vdda_ua = $&vdda_ua"
echo "divider_ua = $&divider_ua"
.endc
.end
