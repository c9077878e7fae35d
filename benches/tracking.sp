tracking: both dividers' ratios at one code, and the I/O divider's current (io_tracking, io_divider_current)
* Each divider runs on its own rail at its own trip: the core's at 1.62 V, the I/O divider's at
* 2.80 V, while the core rail that drives the I/O switches' shifters takes 1.5 and 1.95 V.
* benches/tracking_post.py reads the printed points.
* CORE DIVIDER ON ITS TRIP RAIL
* 1 Ohm of package and grid; the trim logic's buffers on the same rail
vrail  rail   0     1.62
rfeed  rail   VCCD  1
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

* I/O DIVIDER
* its own copy of the code's buffers on the core rail of this run
vio    iosrc  0     2.80
rio    iosrc  iop   1
vpio   iop    VDDIO 0
vccdio ccdsrc 0     1.5
rccdio ccdsrc VCCDIO 1
vu0 u0i 0 0
vu1 u1i 0 0
vu2 u2i 0 0
vu3 u3i 0 0
vu4 u4i 0 0
xbu0 u0i 0 0 VCCDIO VCCDIO IOT0 sky130_fd_sc_hd__buf_2
xbu1 u1i 0 0 VCCDIO VCCDIO IOT1 sky130_fd_sc_hd__buf_2
xbu2 u2i 0 0 VCCDIO VCCDIO IOT2 sky130_fd_sc_hd__buf_2
xbu3 u3i 0 0 VCCDIO VCCDIO IOT3 sky130_fd_sc_hd__buf_2
xbu4 u4i 0 0 VCCDIO VCCDIO IOT4 sky130_fd_sc_hd__buf_2
xio VDDIO VCCDIO 0 IOT0 IOT1 IOT2 IOT3 IOT4 VTAPIO io_divider

.control
set num_threads=1
set vrail_trim = 1.62
set vddio_trip = 2.80
set vddio_max = 3.6
alter vrail dc = $vrail_trim
foreach vcore 1.5 1.95
  alter vccdio dc = $vcore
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
    let l0 = b0 * $vrail_trim
    let l1 = b1 * $vrail_trim
    let l2 = b2 * $vrail_trim
    let l3 = b3 * $vrail_trim
    let l4 = b4 * $vrail_trim
    alter vt0 dc = $&l0
    alter vt1 dc = $&l1
    alter vt2 dc = $&l2
    alter vt3 dc = $&l3
    alter vt4 dc = $&l4
    let k0 = b0 * $vcore
    let k1 = b1 * $vcore
    let k2 = b2 * $vcore
    let k3 = b3 * $vcore
    let k4 = b4 * $vcore
    alter vu0 dc = $&k0
    alter vu1 dc = $&k1
    alter vu2 dc = $&k2
    alter vu3 dc = $&k3
    alter vu4 dc = $&k4

    * RATIOS AT THE TWO TRIPS
    alter vio dc = $vddio_trip
    op
    let rcore = v(VTAP) / v(VCCD)
    let rio = v(VTAPIO) / v(VDDIO)
    echo "ratio_point $&code $vcore $&rcore $&rio"

    * CURRENT AT THE HIGHEST I/O RAIL
    alter vio dc = $vddio_max
    op
    let iio = i(vpio) * 1e6
    echo "current_point $&code $vcore $&iio"
    destroy all
    let code = code + 1
  end
end
.endc
.end
