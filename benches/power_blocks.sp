power_blocks: the 8 us row of power_row.sp on the column's schematic blocks, each on a supply of its own

* The core's blocks share VDD in the extracted core, so this row takes them as schematics, and
* the power bench gives the shares beside the extracted row's total.
.include $ROOT/cells/amplifier.spice
.include $ROOT/cells/discharge.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/comparator.spice
.option method=gear
* reltol=1e-3 here wins over the 1e-4 of signoff's header (doc/notes/solver_tolerance.rst)
.option klu reltol=1e-3

.param t0=20n
.include $ROOT/benches/row_timing.inc
.include $ROOT/benches/row_controls.inc

* supplies by block; IREF is drawn from the bias block's
* the follower carries the column sink's current, so the pixel's supply is the line's power
vsup_line vddh_line 0 {vddh}
vsup_sink vddh_sink 0 {vddh}
vsup_shift vddh_shift 0 {vddh}
vsup_shiftl vdd_shift 0 {vdd}
vsup_amp vdd_amp 0 {vdd}
vsup_dis vdd_dis 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vsup_cmp vdd_cmp 0 {vdd}
vsup_rowh vddh_row 0 {vddh}
vsup_rowl vdd_row 0 {vdd}
iref vdd_bias iref {73n*iref_scale}

* pixel row select and reset through 1 kohm, their drivers on a supply of their own
vsel sels 0 pwl(0 0 {at(0)} 0 {at(0)+edge} {vdd} {at(row_end)} {vdd} {at(row_end)+edge} 0)
vrst rsts 0 pwl(0 0 {at(pixel_reset_start)} 0 {at(pixel_reset_start)+edge} {vdd} {at(pixel_reset_end)} {vdd} {at(pixel_reset_end)+edge} 0)
rsel sels sel_in 1k
rrst rsts rst_in 1k
xlssel sel_in sel sel_b vdd_row vddh_row 0 level_shifter
xlsrst rst_in rst_h rstb vdd_row vddh_row 0 level_shifter

* one pixel row on the column line, integrated to full well
cpd pd 0 10f
xpix col rstb sel pd vddh_line 0 pixel
ccol col 0 1p
.ic v(pd)={vddh-0.82}

* the column of cells/column.spice, block by block, with its wire estimates
xlsen en enh enhb vdd_shift vddh_shift 0 level_shifter
xlssam sam samh samhb vdd_shift vddh_shift 0 level_shifter
xsink col icol enh enhb samhb vddh_sink 0 column_sink
xsw col csb samh samhb vddh_sink 0 sample_switch
xamp csb x x y az ofs clr vbn vcn en vdd_amp 0 amplifier
xdisch x dis cmp vg vc1 vc2 vdd_dis 0 discharge
xbias iref en vg vc1 vc2 vbn vcn vbc icol vdd_bias 0 bias
xcmp y x cmp vbc en az vdd_cmp 0 comparator
cwcol col 0 20f
cwcsb csb 0 20f
cwicol icol 0 15f
cwenh enh 0 10f
cwenhb enhb 0 10f
cwsamh samh 0 5f
cwsamhb samhb 0 5f
cwx x 0 40f
cwy y 0 30f
cwvg vg 0 20f
.ic v(x)=0.6 v(csb)=0.7
ccmp cmp 0 5f

.control
set num_threads=1
save i(vsup_line) i(vsup_sink) i(vsup_shift) i(vsup_shiftl) i(vsup_amp) i(vsup_dis) i(vsup_bias) i(vsup_cmp) i(vsup_rowh) i(vsup_rowl)
tran 2n 8.02u
meas tran line_vddh avg i(vsup_line) from=20n to=8.02u
meas tran sink_vddh avg i(vsup_sink) from=20n to=8.02u
meas tran shifters_vddh avg i(vsup_shift) from=20n to=8.02u
meas tran shifters_vdd avg i(vsup_shiftl) from=20n to=8.02u
meas tran amplifier_vdd avg i(vsup_amp) from=20n to=8.02u
meas tran discharge_vdd avg i(vsup_dis) from=20n to=8.02u
meas tran bias_vdd avg i(vsup_bias) from=20n to=8.02u
meas tran comparator_vdd avg i(vsup_cmp) from=20n to=8.02u
meas tran row_vddh avg i(vsup_rowh) from=20n to=8.02u
meas tran row_vdd avg i(vsup_rowl) from=20n to=8.02u
print line_vddh sink_vddh shifters_vddh shifters_vdd amplifier_vdd discharge_vdd bias_vdd comparator_vdd row_vddh row_vdd > power_blocks.txt
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
