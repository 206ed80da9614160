power_logic: synthesized column logic on the kit's cells, one phase of the row

* the script sets up_from and cmp_from for each phase: the clock alone, counting, and the window
* after the crossing; the clock stops after cycle 112 for the power-down current
.param cyc=4n tr=150p t0=20n up_from=1000 cmp_from=1000
.func at(cycle) {t0 + cycle*cyc}
vddl vddl 0 {vdd}

vclk clk 0 pulse(0 {vdd} {at(0)} {tr} {tr} {cyc/2-tr} {cyc} 112)
vrstn rst_n 0 pwl(0 0 10n 0 {10n+tr} {vdd})
vup up 0 pwl(0 0 {at(up_from)-1n} 0 {at(up_from)-1n+tr} {vdd})
vcmpl cmpl 0 pwl(0 0 {at(cmp_from)+1.3n} 0 {at(cmp_from)+1.3n+tr} {vdd})
xlogic clk rst_n cmpl 0 0 0 0 0 0 0 up 0 0 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid vddl 0 fatramp_column_logic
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
tran 1n 580n
meas tran logic_phase avg i(vddl) from=60n to=460n
meas tran logic_stopped avg i(vddl) from=500n to=580n
print logic_phase logic_stopped > power_logic.txt
.endc
.end
