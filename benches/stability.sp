stability: error-amplifier loop phase margin, loop broken at VBP (Tian's method)
* The seven leaf blocks are assembled as in the top khatrip, except that VBP is split: VBPA is
* error_amp's output, VBPL feeds every load of VBP (the core mirror, the start-up copies, the
* comparator's bias copies and VBP's estimated wire load). The probe between them is a 0 V
* source Vi (voltage injection, run 1) and a current source Ii into VBPA (current injection,
* run 2). VDDA {vdd} through 10 Ohm into 100 nF; the core rail {vccd} through 10 Ohm; trim 16.
* Tian / Middlebrook: Tv = -v(VBPA)/v(VBPL) (run 1), Ti = Ii/i_load - 1 (run 2, i_load the
* current from VBPA into VBPL), T = (Tv Ti - 1)/(Tv + Ti + 2); PM = 180 + phase(T) at |T| = 1.
.include $ROOT/spice/khatrip.sp
Vvdda vsa 0 dc {vdd}
Rvdda vsa VDDA 10
Cvdda VDDA 0 100n
Vrail rs 0 dc {vccd}
Rrail rs VCCD 10
Crail VCCD 0 10n
Rt4 VCCD T4 1k
Rlo LO 0 1k
Rpre PRE 0 1k
xcore VDDA 0 VBPL VA VB VREF VQ3 ptat_core
xamp  VDDA 0 VA VB VBPA KICK error_amp
xsu   VDDA 0 VBPL VREF KICK READY startup
xvs   VREF VQ3 0 vref_string
xdiv  VCCD 0 LO LO LO LO T4 VTAP trim_divider
xcmp  VDDA 0 VBPL VTAP VREF PRE READY GOOD_A comparator
xld   VCCD 0 GOOD_A READY BOD RDY level_down
* the top's estimated wire loads
xcw_vbp   VBPL   0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcw_vref  VREF   0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xcw_vtap  VTAP   0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcw_gooda GOOD_A 0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcw_ready READY  0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Cbod BOD 0 10f
Crdy RDY 0 10f
* Tian probe: v(VBPL) - v(VBPA) = Vi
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
ac dec 40 10 1g
let tv = -v(VBPA)/v(VBPL)
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 40 10 1g
* i(Vi) flows from VBPL through Vi to VBPA, so the current into the loads is -i(Vi)
let iload = -ac2.vi#branch
let ti = 1/iload - 1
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
