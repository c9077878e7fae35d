stability: error-amplifier loop phase margin, loop broken at VBP (Tian's method)
.include $ROOT/spice/khatrip.sp

* SUPPLIES
Vvdda vsa 0 dc {vdd}
Rvdda vsa VDDA 10
Cvdda VDDA 0 100n
Vrail rs 0 dc {vccd}
Rrail rs VCCD 10
Crail VCCD 0 10n
Vvddio vddio_src 0 dc 3.3
Rvddio vddio_src VDDIO 10
Cvddio VDDIO 0 10n

* CODE 16, PRESET LOW
Rt4 VCCD T4 1k
Rlo LO 0 1k
Rpre PRE 0 1k

* THE TOP WITH VBP SPLIT
* VBPA is the amplifier's output, VBPL feeds every load of VBP
xcore VDDA 0 VBPL VA VB VREF VQ3 ptat_core
xamp  VDDA 0 VA VB VBPA KICK error_amp
xsu   VDDA 0 VBPL VREF KICK READY startup
xvs   VREF VQ3 0 vref_string
xdiv  VCCD 0 LO LO LO LO T4 VTAP trim_divider
xcmp  VDDA 0 VBPL VTAP VREF PRE READY GOOD_A comparator
xld   VCCD 0 GOOD_A READY BOD RDY level_down
xdio   VDDIO VCCD 0 LO LO LO LO T4 VTAP_IO io_divider
xcmpio VDDA 0 VBPL VTAP_IO VREF PRE READY GOOD_IO_A comparator
xldio  VCCD 0 GOOD_IO_A READY BOD_IO RDY_IO level_down
* the top's wire loads
xcw_vbp   VBPL   0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcw_vref  VREF   0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xcw_vtap  VTAP   0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcw_gooda GOOD_A 0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcw_ready READY  0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcw_vbpio   VBPL      VDDA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcw_vrefio  VREF      0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcw_vtapio  VTAP_IO   0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcw_goodio  GOOD_IO_A 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xcw_readyio READY     0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
Cbod BOD 0 10f
Crdy RDY 0 10f
Cbodio BOD_IO 0 10f

* TIAN PROBE
* Vi injects voltage in the first run, Ii current in the second
Vi VBPL VBPA dc 0 ac 1
Ii 0 VBPA dc 0 ac 0
.control
set num_threads=1
op
let vref_op = v(VREF)
let ok = 1
if vref_op < 1.1
  let ok = 0
end
if vref_op > 1.35
  let ok = 0
end
if ok = 0
  echo "stability: operating point is not the reference's (VREF = $&vref_op); no figure"
  quit
end

* VOLTAGE INJECTION
ac dec 40 10 1g
let tv = -v(VBPA)/v(VBPL)

* CURRENT INJECTION
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 40 10 1g
* i(Vi) flows from VBPL through Vi to VBPA, so the current into the loads is -i(Vi)
let iload = -ac2.vi#branch
let ti = 1/iload - 1
* Tian and Middlebrook
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = db(tloop)
let tph = cph(tloop)*180/pi
let t_dc_db = tmag[0]
let f_ugf = -1
let ph_ugf = -1000
meas ac f_ugf when tmag=0 fall=1
meas ac ph_ugf find tph when tmag=0 fall=1
if f_ugf > 0
  if ph_ugf > -900
    let pm_deg = 180 + ph_ugf
    echo "pm_deg = $&pm_deg"
    echo "ugf_hz = $&f_ugf"
    echo "loop_dc_db = $&t_dc_db"
  end
else
  echo "stability: no unity-gain crossing; no figure"
end
.endc
.end
