model_io_divider: VTAP_IO / VDDIO of the I/O divider at each code over the I/O rail's reach
.include @HEADER@
.include @NETLIST@
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* RAILS
Vio io_src 0 dc 2.80
Rfeed io_src VDDIO 1
Vccd vcs 0 dc {vccd}
Rccd vcs VCCD 10

* TRIM BITS
* Each sc_hd buffer input is tied to VCCD or to ground through 1 kOhm; the open side is
* altered to 1 TOhm.
Rh0 VCCD t0i 1e12
Rl0 t0i 0 1k
Rh1 VCCD t1i 1e12
Rl1 t1i 0 1k
Rh2 VCCD t2i 1e12
Rl2 t2i 0 1k
Rh3 VCCD t3i 1e12
Rl3 t3i 0 1k
Rh4 VCCD t4i 1e12
Rl4 t4i 0 1k
xbt0 t0i 0 0 VCCD VCCD TRIM0 sky130_fd_sc_hd__buf_2
xbt1 t1i 0 0 VCCD VCCD TRIM1 sky130_fd_sc_hd__buf_2
xbt2 t2i 0 0 VCCD VCCD TRIM2 sky130_fd_sc_hd__buf_2
xbt3 t3i 0 0 VCCD VCCD TRIM3 sky130_fd_sc_hd__buf_2
xbt4 t4i 0 0 VCCD VCCD TRIM4 sky130_fd_sc_hd__buf_2

xdio VDDIO VCCD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP_IO io_divider
* comparator input gate and VTAP_IO wire
xcl VTAP_IO 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

.control
set num_threads=1
let code = 0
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
  let h0 = 1e12 - b0 * (1e12 - 1e3)
  let l0 = 1e3 + b0 * (1e12 - 1e3)
  let h1 = 1e12 - b1 * (1e12 - 1e3)
  let l1 = 1e3 + b1 * (1e12 - 1e3)
  let h2 = 1e12 - b2 * (1e12 - 1e3)
  let l2 = 1e3 + b2 * (1e12 - 1e3)
  let h3 = 1e12 - b3 * (1e12 - 1e3)
  let l3 = 1e3 + b3 * (1e12 - 1e3)
  let h4 = 1e12 - b4 * (1e12 - 1e3)
  let l4 = 1e3 + b4 * (1e12 - 1e3)
  alter Rh0 = $&h0
  alter Rl0 = $&l0
  alter Rh1 = $&h1
  alter Rl1 = $&l1
  alter Rh2 = $&h2
  alter Rl2 = $&l2
  alter Rh3 = $&h3
  alter Rl3 = $&l3
  alter Rh4 = $&h4
  alter Rl4 = $&l4
  set code_now = "$&code"
  dc Vio @IO_RAIL_FROM@ @IO_RAIL_TO@ @IO_RAIL_STEP@
  let ratio = v(VTAP_IO) / v(VDDIO)
  let n = 0
  while n < length(ratio)
    let rail = v(VDDIO)[n]
    let r = ratio[n]
    echo "io_ratio_point $code_now $&rail $&r"
    let n = n + 1
  end
  destroy all
  let code = code + 1
end
.endc
.end
