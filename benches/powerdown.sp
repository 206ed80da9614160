powerdown: supply current of one column between rows, clock stopped, logic at transistor level

.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice
.include $ROOT/build/synth/fatramp_column_logic.spice

* supplies and reference; IREF is drawn from vdd, so it is counted
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddl vddl 0 {vdd}
iref vdd iref {73n*iref_scale}

* every control low through its driver, clock stopped low
ren ens 0 0
rens ens en 1k
rsam ens sam 1k
raz ens az 1k
rclr ens clr 1k
rofs ens ofs 1k
rdis ens dis 1k
rsel ens sel_in 1k
rrst ens rst_in 1k

* one pixel row, deselected
xlssel sel_in sel sel_b vdd vddh 0 level_shifter
xlsrst rst_in rst_h rstb vdd vddh 0 level_shifter
cpd pd 0 10f
xpix col rstb sel pd vddh 0 pixel
ccol col 0 1p

xcol col iref en sam az ofs dis clr cmp vdd vddh 0 column
ccmp cmp 0 5f

* column logic out of reset, holding its last code
vhigh rst_n 0 {vdd}
xlogic ens rst_n cmp 0 0 0 0 0 0 ens ens ens ens q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid vddl 0 fatramp_column_logic
cq9 q9 0 2f
cq8 q8 0 2f
cq7 q7 0 2f
cq6 q6 0 2f
cq5 q5 0 2f
cq4 q4 0 2f
cq3 q3 0 2f
cq2 q2 0 2f
cq1 q1 0 2f
cq0 q0 0 2f
cvalid valid 0 2f

.control
set num_threads=1
option klu
tran 10n 3u
meas tran analog_vdd avg i(vdd) from=2u to=3u
meas tran analog_vddh avg i(vddh) from=2u to=3u
meas tran logic_vdd avg i(vddl) from=2u to=3u
print analog_vdd analog_vddh logic_vdd > powerdown_currents.txt
.endc
.end
