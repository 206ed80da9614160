* bias start-up from all nodes at 0 V
.include $ROOT/cells/core.spice
.include $ROOT/cells/level_shifter.spice
.include $ROOT/cells/column_sink.spice
.option method=gear klu
* The cut column sink's inner nodes rest on leakage, and the operating point failed at one crossed
* corner. 1 Tohm from every node to ground gives them a level, 1 pA per volt against the 73 nA of IREF.
.option rshunt=1e12

* supplies ramp up in 1 us, EN follows them; with ramp=0 every source starts at its final value
.param ramp=1
vdd VDD 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
vddh VDDH 0 PWL(0 {vddh*(1-ramp)} 1u {vddh})
iref VDD IREF PWL(0 {73n*iref_scale*(1-ramp)} 1u {73n*iref_scale})
vens ENS 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
ren ENS EN 1k
* auto-zero closed, so that X has a DC path and the operating point converges on its own
vaz AZS 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
raz AZS AZ 1k
vofs OFSS 0 0
rofs OFSS OFS 1k
vdis DISS 0 0
rdis DISS DIS 1k
vclr CLRS 0 0
rclr CLRS CLR 1k

* column line at a mid level through the follower's 13 kohm, with the column sink
* SAMHB high: the sink's gates track their replica from the start, as in power-down, and the sink is cut.
vcol COLS 0 PWL(0 {1.5*(1-ramp)} 1u 1.5)
rcol COLS COL 13k
ccol COL 0 1p
xlsen EN ENH ENHB VDD VDDH 0 level_shifter
xsink COL ICOL ENH ENHB VDDH VDDH 0 column_sink
vcsb CSB COL 0

xdut CSB IREF ICOL EN AZ OFS DIS CLR CMP VDD 0 core
ccmp CMP 0 5f

* small replicas read the bias as currents: the sink string, the amplifier load and a comparator
* tail, each at its own device's current density and with a few percent of the gate area
vrdis RDIS 0 0.3
xrdis1 RDIS xdut.vg rd_1 0 sg13_hv_nmos w=0.3u l=10u
xrdis2 rd_1 xdut.vg rd_2 0 sg13_hv_nmos w=0.3u l=10u
xrdis3 rd_2 xdut.vg rd_3 0 sg13_hv_nmos w=0.3u l=10u
xrdis4 rd_3 xdut.vg rd_4 0 sg13_hv_nmos w=0.3u l=10u
xrdis5 rd_4 xdut.vg rd_5 0 sg13_hv_nmos w=0.3u l=10u
xrdis6 rd_5 xdut.vg rd_6 0 sg13_hv_nmos w=0.3u l=10u
xrdis7 rd_6 xdut.vg rd_7 0 sg13_hv_nmos w=0.3u l=10u
xrdis8 rd_7 xdut.vg rd_8 0 sg13_hv_nmos w=0.3u l=10u
xrdis9 rd_8 xdut.vg 0 0 sg13_hv_nmos w=0.3u l=10u
vrload RLOAD 0 0.6
xrload RLOAD xdut.vbn 0 0 sg13_lv_nmos w=1u l=2u
vrtail RTAIL 0 0.3
xrtail RTAIL xdut.vbc 0 0 sg13_lv_nmos w=0.5u l=1u

.control
set num_threads=1
save v(xdut.vc1) v(xdut.vc2) i(vrdis) i(vrload) i(vrtail)

* operating point with everything on: the reference for the transient
alterparam ramp=0
reset
op
let ref_dis = i(vrdis)
let ref_load = i(vrload)
let ref_tail = i(vrtail)
let ref_vc1 = v(xdut.vc1)
let ref_vc2 = v(xdut.vc2)

alterparam ramp=1
reset
* the bias settles over about 200 us, and a 100 ns step moves its 1 % settling times by under 0.01 us
tran 100n 400u uic
let dev_dis = abs(i(vrdis) / op1.ref_dis - 1)
let dev_load = abs(i(vrload) / op1.ref_load - 1)
let dev_tail = abs(i(vrtail) / op1.ref_tail - 1)
let dev_vc1 = abs(v(xdut.vc1) / op1.ref_vc1 - 1)
let dev_vc2 = abs(v(xdut.vc2) / op1.ref_vc2 - 1)

* the last crossing of the band is the settling time; a run that ends outside the band has none
let all_settled = 1
let failed = 0
foreach name dis load tail vc1 vc2
  let wave = dev_$name
  if wave[length(wave) - 1] >= 0.01
    let failed = 1
    echo "startup: $name is not within 1 % of its operating point at the end of the run"
  end
  let settle_$name = 400e-6
  meas tran settle_$name when dev_$name=0.01 cross=last
  let settle = settle_$name
  if settle > 200e-6
    let all_settled = 0
  end
  let settle_us = settle * 1e6
  set label = settle_{$name}_us
  echo $label = $&settle_us
end

* 0.1 LSB of full scale is 1e-4 of the discharge current
let fine = 1e-4
let settle_fine = 400e-6
meas tran settle_fine when dev_dis=$&fine cross=last
let full_scale_us = settle_fine * 1e6
if dev_dis[length(dev_dis) - 1] >= fine
  echo "startup: the discharge current is not within 0.1 LSB of full scale by the end of the run"
  let failed = 1
end
if failed = 1
  quit 1
end
echo full_scale_settled_us = $&full_scale_us
echo settled = $&all_settled
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
