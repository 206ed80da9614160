powerdown: supply current of one column between rows, clock stopped, logic at transistor level

.option method=gear

.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/logic_supply.spice
.include $ROOT/build/synth/fatramp_column_count.spice
.include $ROOT/build/synth/fatramp_column_hold.spice

.param cyc=4n tr=150p lag=0.3n t0=40n
.func at(cycle) {t0 + cycle*cyc}

* supplies and reference; IREF is drawn from vdd, so it is counted; the always-on logic and the
* header each have their own source
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddl vddl 0 {vdd}
vhdr vhdr 0 {vdd}
iref vdd iref {73n*iref_scale}

* every analog control low through its driver, but SAM and AZ, which the sequencer holds high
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

* one pixel row, deselected
xlssel sel_in sel sel_b vdd vddh 0 level_shifter
xlsrst rst_in rst_h rstb vdd vddh 0 level_shifter
cpd pd 0 10f
xpix col rstb sel pd vddh 0 pixel
ccol col 0 1p

xcol col iref en sam az ofs dis clr cmp vdd vddh 0 column
ccmp cmp 0 5f

* the end of a row for the logic: load with pedestal 63, latch code 63, then EN low and the clock
* stopped low; the code and VALID must hold
vlen lens 0 pwl(0 0 5n 0 {5n+tr} {vdd} {at(5)+lag} {vdd} {at(5)+lag+tr} 0)
vclk clks 0 pulse(0 {vdd} {at(0)} {tr} {tr} {cyc/2-tr} {cyc} 5)
vload loads 0 pwl(0 0 {at(0)+lag} 0 {at(0)+lag+tr} {vdd} {at(1)+lag} {vdd} {at(1)+lag+tr} 0)
vlatch latchs 0 pwl(0 0 {at(3)+lag} 0 {at(3)+lag+tr} {vdd} {at(4)+lag} {vdd} {at(4)+lag+tr} 0)
rlen lens len 1k
rclk clks clkin 1k
rload loads load 1k
rlatch latchs latch 1k
* the clock driver belongs to the array, so its leakage is not the column's
vclkdrv clkdrv 0 {vdd}
xclock clk clkin clkdrv 0 sg13g2_buf_1
vhigh rst_n 0 {vdd}

xsupply len vhdr vddc 0 logic_supply
xcount clk rst_n cmp rst_n rst_n rst_n rst_n rst_n rst_n load 0 0
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddc 0 fatramp_column_count
xhold clk rst_n len load latch c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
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

.control
set num_threads=1
option klu
tran 10n 3u
meas tran analog_vdd avg i(vdd) from=2u to=3u
meas tran analog_vddh avg i(vddh) from=2u to=3u
meas tran logic_vdd avg i(vddl) from=2u to=3u
meas tran header_vdd avg i(vhdr) from=2u to=3u
* code 63 and VALID held through the power-down, read at the end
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
  print analog_vdd analog_vddh logic_vdd header_vdd > powerdown_currents.txt
end
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
