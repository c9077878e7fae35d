model_noise: noise of the monitor at code 16 at its falling threshold, PRESET high
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/khatrip.sp

* SUPPLIES
Vvdda vsa 0 dc {vdd} ac 1
Rvdda vsa VDDA 10
Cvdda VDDA 0 100n
Vrail rail_src 0 dc 1.62 ac 1
Rrail rail_src VCCD 10
Crail VCCD 0 10n

* I/O RAIL
* its threshold is not judged here
Vvddio vddio_src 0 dc 3.3
Rvddio vddio_src VDDIO 10
Cvddio VDDIO 0 10n

* CODE 16, PRESET HIGH
* PRESET turns the hysteresis current off, so stage 1 has one balanced operating point.
Rt4 VCCD T4 1k
Rlo LO 0 1k
Rpre VCCD PRE 1k
x1 VDDA VDDIO VCCD 0 LO LO LO LO T4 PRE BOD BOD_IO RDY khatrip
Cbod BOD 0 10f
Cbodio BOD_IO 0 10f
Crdy RDY 0 10f

.nodeset v(x1.VBP)={vdd-1.3} v(x1.VREF)=1.237
.control
set num_threads=1

* BALANCE OF STAGE 1
* O1's midpoint comes from a sweep at ten steps, whose ends are those of the whole span, and the
* rail from a second sweep at one step over two coarse steps either side of it
dc Vrail @RAIL_HIGH@ @RAIL_LOW@ -@RAIL_COARSE_STEP@
let o1 = v(x1.xcmp.O1)
let o1_mid = (maximum(o1) + minimum(o1)) / 2
meas dc rail_coarse find v(rail_src) when v(x1.xcmp.O1)=o1_mid
if length(rail_coarse) = 0
  echo "noise_error no balance of stage 1"
  quit 1
end
let rail_hi = rail_coarse + 2 * @RAIL_COARSE_STEP@
let rail_lo = rail_coarse - 2 * @RAIL_COARSE_STEP@
set o1_mid = "$&o1_mid"
set rail_hi = "$&rail_hi"
set rail_lo = "$&rail_lo"
dc Vrail $rail_hi $rail_lo -@RAIL_STEP@
meas dc rail_balance find v(rail_src) when v(x1.xcmp.O1)=$o1_mid
if length(rail_balance) = 0
  echo "noise_error no balance of stage 1 in the fine sweep"
  quit 1
end
let rail_v = rail_balance
echo "noise_balance $&rail_v"
alter Vrail dc = $&rail_v

* RAIL TO STAGE 1
noise v(x1.xcmp.O1) Vrail dec @PER_DECADE@ @F_LOW@ @F_HIGH@
* the spectra are the plot before the integrated noise's, whatever the plots' numbers
setplot previous
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let density_in = inoise_spectrum[k]
  let density_out = onoise_spectrum[k]
  echo "rail_noise_point $&k $&f $&density_in $&density_out"
  let k = k + 1
end

* REFERENCE
noise v(x1.VREF) Vvdda dec @PER_DECADE@ @F_LOW@ @F_HIGH@
setplot previous
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let density_out = onoise_spectrum[k]
  echo "vref_noise_point $&k $&f $&density_out"
  let k = k + 1
end
quit 0
.endc
.end
