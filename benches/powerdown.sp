powerdown: supply current of one column between rows, clock running, logic at transistor level

.option method=gear

.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/logic_supply.spice
.include $ROOT/build/synth/fatramp_column_count.spice
.include $ROOT/build/synth/fatramp_column_hold.spice

.param cyc=4n tr=150p t0=10n

* supplies and reference; IREF is drawn from vdd, so it is counted; the always-on logic, the header
* and the column's clock input buffer each have their own source
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddl vddl 0 {vdd}
vhdr vhdr 0 {vdd}
vclkbuf vclkbuf 0 {vdd}
iref vdd iref {73n*iref_scale}

* every control low through its driver, but SAM and AZ, which the sequencer holds high
ren ens 0 0
vhold holds 0 {vdd}
rens ens en 1k
rsam holds sam 1k
raz holds az 1k
rclr ens clr 1k
rofs ens ofs 1k
rdis ens dis 1k
rsel ens sel_in 1k
rrst ens rst_in 1k
rload ens load 1k
rlatch ens latch 1k
vhigh rst_n 0 {vdd}

* one pixel row, deselected
xlssel sel_in sel sel_b vdd vddh 0 level_shifter
xlsrst rst_in rst_h rstb vdd vddh 0 level_shifter
cpd pd 0 10f
xpix col rstb sel pd vddh 0 pixel
ccol col 0 1p

xcol col iref en sam az ofs dis clr cmp vdd vddh 0 column
ccmp cmp 0 5f

* The 250 MHz clock runs between rows. It reaches the column through the sequencer's column clock
* gate, whose enable is EN, and the column's clock input buffer. The gate is shared by the array,
* so its current is printed but not counted.
vclk clks 0 pulse(0 {vdd} {t0} {tr} {tr} {cyc/2-tr} {cyc})
rclk clks clkarray 1k
varray varray 0 {vdd}
xgate clkin clkarray en varray 0 sg13g2_lgcp_1
xclock clk clkin vclkbuf 0 sg13g2_buf_1

* wire estimates, gate to buffer and buffer to both clock pins
cwgate clkin 0 5f
cwclk clk 0 5f

xsupply en vhdr vddc 0 logic_supply
xcount clk rst_n cmp rst_n rst_n rst_n rst_n rst_n rst_n load 0 0
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddc 0 fatramp_column_count
xhold clk rst_n en load latch c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid vddl 0 fatramp_column_hold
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

* A power-down of any length ends in the operating point with EN low, where VDDC has decayed
* through the header's leakage (about 2.5 us at fast_hot). The run starts there, with the output
* latches holding code 63 and VALID as the last row left them, set on each latch's own loop.
.ic v(xhold.xbit_latch_0__latch_latch.qint)={vdd} v(xhold.xbit_latch_0__latch_latch.qint_b)=0
.ic v(xhold.xbit_latch_1__latch_latch.qint)={vdd} v(xhold.xbit_latch_1__latch_latch.qint_b)=0
.ic v(xhold.xbit_latch_2__latch_latch.qint)={vdd} v(xhold.xbit_latch_2__latch_latch.qint_b)=0
.ic v(xhold.xbit_latch_3__latch_latch.qint)={vdd} v(xhold.xbit_latch_3__latch_latch.qint_b)=0
.ic v(xhold.xbit_latch_4__latch_latch.qint)={vdd} v(xhold.xbit_latch_4__latch_latch.qint_b)=0
.ic v(xhold.xbit_latch_5__latch_latch.qint)={vdd} v(xhold.xbit_latch_5__latch_latch.qint_b)=0
.ic v(xhold.xbit_latch_6__latch_latch.qint)=0 v(xhold.xbit_latch_6__latch_latch.qint_b)={vdd}
.ic v(xhold.xbit_latch_7__latch_latch.qint)=0 v(xhold.xbit_latch_7__latch_latch.qint_b)={vdd}
.ic v(xhold.xbit_latch_8__latch_latch.qint)=0 v(xhold.xbit_latch_8__latch_latch.qint_b)={vdd}
.ic v(xhold.xbit_latch_9__latch_latch.qint)=0 v(xhold.xbit_latch_9__latch_latch.qint_b)={vdd}
.ic v(xhold.xvalid_latch_latch.qint)={vdd} v(xhold.xvalid_latch_latch.qint_b)=0

.control
set num_threads=1
option klu
save i(vdd) i(vddh) i(vddl) i(vhdr) i(vclkbuf) i(varray) v(clk) v(vddc) v(vddl) v(q0) v(q1) v(q2) v(q3) v(q4)
+ v(q5) v(q6) v(q7) v(q8) v(q9) v(valid)
tran 1n 70n
* ten whole cycles, after five cycles of the running clock
meas tran analog_vdd avg i(vdd) from=30n to=70n
meas tran analog_vddh avg i(vddh) from=30n to=70n
meas tran logic_vdd avg i(vddl) from=30n to=70n
meas tran header_vdd avg i(vhdr) from=30n to=70n
meas tran clock_vdd avg i(vclkbuf) from=30n to=70n
meas tran array_gate avg i(varray) from=30n to=70n
meas tran column_clock_max max v(clk) from=30n to=70n
meas tran vddc_end find v(vddc) at=70n
* code 63 and VALID held, read at the end
let code = 0
let bit = 0
let high = v(vddl)[0] / 2
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
  if v($node)[length(v($node)) - 1] > high
    let code = code + 2^bit
  end
  let bit = bit + 1
end
let held = 0
if code = 63 & v(valid)[length(v(valid)) - 1] > high
  let held = 1
end
print held
* the currents count only for a column that still holds its code
if held > 0.5
  print analog_vdd analog_vddh logic_vdd header_vdd clock_vdd > powerdown_currents.txt
end
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
