model_monitor: the whole monitor at code 16, its rail stepped by benches/model.py
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/khatrip.sp

* SUPPLIES
Vvdda vsa 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd})
Rvdda vsa VDDA 10
Cvdda VDDA 0 100n
Vrail rail_src 0 dc 1.80
Rrail rail_src VCCD 10
Crail VCCD 0 10n

* CODE 16, PRESET LOW
Rt4 VCCD T4 1k
Rlo LO 0 1k
Rpre PRE 0 1k
x1 VDDA VCCD 0 LO LO LO LO T4 PRE BOD RDY khatrip
Cbod BOD 0 10f
Crdy RDY 0 10f

.save v(VCCD) v(BOD) v(RDY) v(x1.VREF)
.options method=gear
.end
