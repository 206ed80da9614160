* dark row for the column model: auto-zero residues and comparator delay on the run's core
.include $ROOT/benches/row_timing.inc
.param t0=100n edge=0.15n vrst=1.9
.func at(c) {t0 + c*cycle}
.option method=gear
* reltol=1e-3 here wins over the 1e-4 of signoff's header (doc/notes/solver_tolerance.rst)
.option klu reltol=1e-3

* the second auto-zero comes 250 cycles after the signal window opens, not 1280, to keep the run short
.param shift=1030
.func again(c) {at(c - shift)}

vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}

* a dark row: the column stays at the reset level, on the follower's impedance
iref VDD IREF {73n*iref_scale}
vcol COLS 0 {vrst}
rcol COLS COL 13k
ccol COL 0 1p
xlsen EN ENH ENHB VDD VDDH 0 level_shifter
xsink COL ICOL ENH ENHB SAMHB VDDH 0 column_sink
xls SAM SAMH SAMHB VDD VDDH 0 level_shifter
xsw COL CSB SAMH SAMHB VDDH 0 sample_switch
xdut CSB IREF ICOL EN AZ OFS DIS CLR CMP VDD 0 core
ccmp CMP 0 5f

ven ENS 0 PWL(0 0 {at(0)} 0 {at(0)+edge} {vdd})
vsam SAMS 0 PWL(0 {vdd} 20n {vdd} {20n+edge} 0 {at(0)} 0 {at(0)+edge} {vdd} {at(column_hold)} {vdd} {at(column_hold)+edge} 0)
vaz AZS 0 PWL(0 {vdd} 20n {vdd} {20n+edge} 0 {at(0)} 0 {at(0)+edge} {vdd} {at(sample_signal)} {vdd} {at(sample_signal)+edge} 0
+ {again(signal_window_end)} 0 {again(signal_window_end)+edge} {vdd} {again(sample_reset)} {vdd} {again(sample_reset)+edge} 0)
vclr CLRS 0 PWL(0 0 {at(0)} 0 {at(0)+edge} {vdd} {at(clear_wake_end)} {vdd} {at(clear_wake_end)+edge} 0
+ {at(clear_pixel_start)} 0 {at(clear_pixel_start)+edge} {vdd} {at(clear_pixel_end)} {vdd} {at(clear_pixel_end)+edge} 0
+ {again(clear_reset_start)} 0 {again(clear_reset_start)+edge} {vdd} {again(clear_reset_end)} {vdd} {again(clear_reset_end)+edge} 0)
vofs OFSS 0 PWL(0 0 {at(offset_signal)} 0 {at(offset_signal)+edge} {vdd} {again(signal_window_end)} {vdd} {again(signal_window_end)+edge} 0
+ {again(offset_reset)} 0 {again(offset_reset)+edge} {vdd})
vdis DISS 0 PWL(0 0 {at(signal_window_start)} 0 {at(signal_window_start)+edge} {vdd} {again(signal_window_end)} {vdd} {again(signal_window_end)+edge} 0
+ {again(reset_window_start)} 0 {again(reset_window_start)+edge} {vdd})
ren ENS EN 1k
rsam SAMS SAM 1k
raz AZS AZ 1k
rclr CLRS CLR 1k
rofs OFSS OFS 1k
rdis DISS DIS 1k

* one capacitor unit of the array on a 1 V/us ramp
vunit UNIT 0 PWL(0 0 1u 1)
xunit UNIT 0 cap_cmim w={unit_w} l={unit_l}

.control
set num_threads=1

* a dark row with both auto-zeros; COL is read at the signal sample (cycle 125) and at the hold (cycle 299)
save v(csb) v(dis) v(cmp) v(vdd) v(xdut.x) v(xdut.y) i(vunit)
tran 4n 3.3u
let vhalf = v(vdd)[0] / 2
let csb_az1 = -1
let csb_hold = -1
meas tran csb_az1 find v(csb) at=600n
meas tran csb_hold find v(csb) at=1296n
echo block_levels $&csb_az1 $&csb_hold

let tdis1 = -1
let tdis2 = -1
let tcross1 = -1
let tcross2 = -1
let tcmp1 = -1
let tcmp2 = -1
let y_early = -1
let x_early = -1
meas tran tdis1 when v(dis)=$&vhalf rise=1
meas tran tdis2 when v(dis)=$&vhalf rise=2
let after1 = tdis1 + 10n
let after2 = tdis2 + 10n
meas tran tcross1 when v(xdut.y)=v(xdut.x) rise=1 td=$&after1
meas tran tcross2 when v(xdut.y)=v(xdut.x) rise=1 td=$&after2
meas tran tcmp1 when v(cmp)=$&vhalf rise=1 td=$&after1
meas tran tcmp2 when v(cmp)=$&vhalf rise=1 td=$&after2
let early = tcross2 - 20n
meas tran y_early find v(xdut.y) at=$&early
meas tran x_early find v(xdut.x) at=$&early
let slope = (x_early - y_early) / 20n
echo block_crossings $&tdis1 $&tcross1 $&tcmp1 $&tdis2 $&tcross2 $&tcmp2 $&slope

let unit_current = 1
meas tran unit_current avg i(vunit) from=200n to=800n
let unit_c = -unit_current / 1e6
echo block_unit $&unit_c
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
