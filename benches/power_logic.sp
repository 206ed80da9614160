power_logic: synthesized column logic on the kit's cells, counting part behind its header, one phase of the row

* The script sets up_from and cmp_from for each phase (the clock alone, counting, and the window
* after the crossing). The phase current is averaged over cycles 10 to 42, which take the ripple
* counter through 32 counts, a whole period of its five low stages. EN falls after cycle 44, and the
* clock stops after the edge on which it falls, as the sequencer's column clock gate stops it. The
* power-down current is averaged from 52 ns later.

.option method=gear
.param cyc=4n tr=150p lag=0.3n t0=60n up_from=1000 cmp_from=1000 cycles=44
.func at(cycle) {t0 + cycle*cyc}
vddl vddl 0 {vdd}

* controls through 1 kohm, the clock through the column's input buffer
ven ens 0 pwl(0 0 5n 0 {5n+tr} {vdd} {at(cycles)+lag} {vdd} {at(cycles)+lag+tr} 0)
vclk clks 0 pulse(0 {vdd} {at(0)} {tr} {tr} {cyc/2-tr} {cyc} {cycles+1})
vrstn rstns 0 pwl(0 0 3n 0 {3n+tr} {vdd})
vload loads 0 pwl(0 0 {at(0)+lag} 0 {at(0)+lag+tr} {vdd} {at(1)+lag} {vdd} {at(1)+lag+tr} 0)
vup ups 0 pwl(0 0 {at(up_from)-1n} 0 {at(up_from)-1n+tr} {vdd})
vcmp cmps 0 pwl(0 0 {at(cmp_from)+1.3n} 0 {at(cmp_from)+1.3n+tr} {vdd})
ren ens en 1k
rclk clks clkin 1k
rrstn rstns rst_n 1k
rload loads load 1k
rup ups up 1k
rcmp cmps cmpl 1k
xclock clk clkin vddl 0 sg13g2_buf_1

xsupply en vddl vddc 0 logic_supply
xcount clk rst_n cmpl 0 0 0 0 0 0 load up 0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddc 0 fatramp_column_count
xhold clk rst_n en load 0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid vddl 0 fatramp_column_hold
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
let logic_wake = 1
let logic_phase = 1
let logic_stopped = 1
let vddc_settle_ns = -1
save i(vddl) v(vddl) v(vddc)
tran 1n 368n
let vddc_target = 0.99 * v(vddl)[0]
* charge drawn while VDDC comes up, before the clock starts
meas tran wake_charge integ i(vddl) from=0 to=55n
meas tran settled when v(vddc)=$&vddc_target rise=1
meas tran phase_current avg i(vddl) from=100n to=228n
meas tran stopped_current avg i(vddl) from=288n to=368n
if ( wake_charge < 0 & settled > 5n & phase_current < 0 & stopped_current < 0 )
  let logic_wake = wake_charge
  let logic_phase = phase_current
  let logic_stopped = stopped_current
  let vddc_settle_ns = (settled - 5n) * 1e9
  print logic_wake logic_phase logic_stopped vddc_settle_ns > power_logic.txt
end
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
