divider: trim sign and steps of trim_divider at the 1.62 V rail (DR-1, DR-12)
* The divider runs alone, with the bandgap's typical VREF at 27 C. The trip scales with VREF by
* the same ratio at every code.
.param vref_nominal = 1.237
.param vrail_trim = 1.62

* parameters as nodes, for the control block
vvref  nvref  0 {vref_nominal}
vvccd  nvccd  0 {vccd}

* RAIL
* 1 Ohm of package and grid
vrail  rail   0     {vrail_trim}
rfeed  rail   railp 1
vprobe railp  VCCD  0

* TRIM CODE
* the trim logic's output buffers, so each switch sees its real gate drive
vt0 t0i 0 0
vt1 t1i 0 0
vt2 t2i 0 0
vt3 t3i 0 0
vt4 t4i 0 0
xbt0 t0i 0 0 VCCD VCCD TRIM0 sky130_fd_sc_hd__buf_2
xbt1 t1i 0 0 VCCD VCCD TRIM1 sky130_fd_sc_hd__buf_2
xbt2 t2i 0 0 VCCD VCCD TRIM2 sky130_fd_sc_hd__buf_2
xbt3 t3i 0 0 VCCD VCCD TRIM3 sky130_fd_sc_hd__buf_2
xbt4 t4i 0 0 VCCD VCCD TRIM4 sky130_fd_sc_hd__buf_2

xdiv VCCD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP trim_divider
* comparator input gate and VTAP wire, ~40 fF
xcl VTAP 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

.control
set num_threads=1

* CODES 0 TO 31 AT THE TRIM RAIL
set vtrim = 1.62
let code = 0
let span = 0
let minstep = 1e9
let maxstep = -1e9
while code < 32
  let c = code
  let b4 = floor(c / 16)
  let c = c - 16 * b4
  let b3 = floor(c / 8)
  let c = c - 8 * b3
  let b2 = floor(c / 4)
  let c = c - 4 * b2
  let b1 = floor(c / 2)
  let b0 = c - 2 * b1
  let l0 = b0 * $vtrim
  let l1 = b1 * $vtrim
  let l2 = b2 * $vtrim
  let l3 = b3 * $vtrim
  let l4 = b4 * $vtrim
  alter vt0 dc = $&l0
  alter vt1 dc = $&l1
  alter vt2 dc = $&l2
  alter vt3 dc = $&l3
  alter vt4 dc = $&l4
  op
  let trip = v(nvref) * v(VCCD) / v(VTAP)
  let idv = i(vprobe)
  if code = 0
    set trip0 = $&trip
    let ru = v(VTAP) / idv / 120
    set ru = $&ru
  end
  * switch k at its least gate drive, code 2^k - 1, from Vseg = I (Rseg || Ron)
  if code = 0
    let vseg = v(VCCD) - v(xdiv.s1)
    let ron = vseg / (idv - vseg / (1 * $ru))
    let vsg = v(VCCD)
    set ron0 = $&ron
    set vsg0 = $&vsg
  end
  if code = 1
    let vseg = v(xdiv.s1) - v(xdiv.s2)
    let ron = vseg / (idv - vseg / (2 * $ru))
    let vsg = v(xdiv.s1)
    set ron1 = $&ron
    set vsg1 = $&vsg
  end
  if code = 3
    let vseg = v(xdiv.s2) - v(xdiv.s3)
    let ron = vseg / (idv - vseg / (4 * $ru))
    let vsg = v(xdiv.s2)
    set ron2 = $&ron
    set vsg2 = $&vsg
  end
  if code = 7
    let vseg = v(xdiv.s3) - v(xdiv.s4)
    let ron = vseg / (idv - vseg / (8 * $ru))
    let vsg = v(xdiv.s3)
    set ron3 = $&ron
    set vsg3 = $&vsg
  end
  if code = 15
    let vseg = v(xdiv.s4) - v(xdiv.s5)
    let ron = vseg / (idv - vseg / (16 * $ru))
    let vsg = v(xdiv.s4)
    set ron4 = $&ron
    set vsg4 = $&vsg
  end
  if code > 0
    let step = (trip - $tripprev) * 1000
    if step < minstep
      let minstep = step
    end
    if step > maxstep
      let maxstep = step
    end
  end
  if code = 16
    set trip16 = $&trip
    let r16 = v(VCCD) / idv / 1e6
    set r16 = $&r16
  end
  if code = 31
    let span = (trip - $trip0) * 1000
  end
  set tripprev = $&trip
  echo "code $&code trip_v $&trip"
  let code = code + 1
  destroy all
end
echo "switches at code 2^k - 1 and the 1.62 V rail, VSG in V and on-resistance in Ohm; unit $ru Ohm"
echo "  switch 0: $vsg0 $ron0; switch 1: $vsg1 $ron1; switch 2: $vsg2 $ron2"
echo "  switch 3: $vsg3 $ron3; switch 4: $vsg4 $ron4"
let ronmax = max($ron0, max($ron1, max($ron2, max($ron3, $ron4))))

* CORNER RAIL
* the lowest switch at code 15, then the current at code 0
op
let vc = v(nvccd)
set vcs = $&vc
alter vrail dc = $&vc
alter vt0 dc = $&vc
alter vt1 dc = $&vc
alter vt2 dc = $&vc
alter vt3 dc = $&vc
alter vt4 dc = 0
op
let vseg = v(xdiv.s4) - v(xdiv.s5)
let ron4c = vseg / (i(vprobe) - vseg / (16 * $ru))
let vsg4c = v(xdiv.s4)
echo "switch 4 at code 15 and the corner's rail $vcs V: VSG $&vsg4c V, on-resistance $&ron4c Ohm"
let ronmax = max(ronmax, ron4c)
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
op
let i0 = i(vprobe) * 1e6
let trip16 = $trip16
let r16 = $r16
echo "span_mv = $&span"
echo "min_step_mv = $&minstep"
echo "max_step_mv = $&maxstep"
echo "trip16_v = $&trip16"
echo "r16_mohm = $&r16"
echo "i0_ua = $&i0"
echo "ron_max_ohm = $&ronmax"
.endc
.end
