model_monitor: the whole monitor at code 16, its rail and I/O rail stepped by benches/model.py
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

* I/O RAIL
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

.save v(VCCD) v(VDDIO) v(BOD) v(BOD_IO) v(RDY) v(x1.VREF)
* KLU takes about a quarter off the time of this netlist
.options method=gear klu
.end
