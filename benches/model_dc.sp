* DC block runs for the column model on the run's core: power-down and auto-zero levels, amplifier gain,
* comparator offset
* Each core has X (and for the comparator also Y) held by a source on its inner net.
.param vrst=1.9

vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vcol COL 0 {vrst}
von ON 0 {vdd}
voff OFF 0 0
* each column sink's gates track the replica: SAMHB high in the enabled cores, as after the
* column hold, and ENHB high in the powered-down one, whose SAMHB is low as in power-down, because
* with both cuts open the node between them floats

* auto-zeroed: X = Y
iref1 VDD IREF1 {73n*iref_scale}
xsink1 COL ICOL1 VDDH 0 VDDH VDDH 0 column_sink
xaz COL IREF1 ICOL1 ON ON OFF OFF OFF CMP1 VDD 0 core

* open loop, X swept
iref2 VDD IREF2 {73n*iref_scale}
xsink2 COL ICOL2 VDDH 0 VDDH VDDH 0 column_sink
xgain COL IREF2 ICOL2 ON OFF OFF OFF OFF CMP2 VDD 0 core
vxg xgain.x 0 0.8

* powered down with the auto-zero switch closed, as before a row
iref3 VDD IREF3 {73n*iref_scale}
xsink3 COL ICOL3 0 VDDH 0 VDDH 0 column_sink
xoff COL IREF3 ICOL3 OFF ON OFF OFF OFF CMP3 VDD 0 core

* comparator with X at the auto-zero level and Y swept
iref4 VDD IREF4 {73n*iref_scale}
xsink4 COL ICOL4 VDDH 0 VDDH VDDH 0 column_sink
xcmp COL IREF4 ICOL4 ON OFF OFF OFF OFF CMP4 VDD 0 core
vxc xcmp.x 0 0.8
vyc xcmp.y 0 0.8

* reltol=1e-3 here wins over the 1e-4 of signoff's header (doc/notes/solver_tolerance.rst)
.option klu reltol=1e-3

.control
set num_threads=1
op
let vaz = v(xaz.x)
let x_off = v(xoff.x)
echo dc_az $&vaz
echo dc_off $&x_off
set vaz = "$&vaz"
alter vxc dc = $vaz
alter vyc dc = $vaz

* Y over X with the loop open, for the gain over the discharge's swing
let low = $vaz - 0.001
let high = $vaz + 0.05
dc vxg $&low $&high 0.2m
wrdata gain.txt v(xgain.y)

* comparator trip point
let low = $vaz - 0.002
let high = $vaz + 0.002
dc vyc $&low $&high 0.1m
let vhalf = 0.5 * v(vdd)[0]
let trip = -1
meas dc trip when v(cmp4)=$&vhalf rise=1
echo dc_trip $&trip
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
