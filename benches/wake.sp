* wake from power-down, one case and one EN to signal sample delay, signal and reset conversions of the row
.include $ROOT/cells/column.spice
.include $ROOT/cells/core.spice
.option method=gear klu

.include $ROOT/benches/row_timing.inc
* benches/wake_post.py sets the case (tpd, active) and the delay on the next line for each run
.param tpd=1u active=1 delay=500n
.param tr=150p
.param tw={20n+tpd} ts={tw+delay} t0={ts-sample_signal*cycle}
.func at(c) {t0 + c*cycle}
* CLR keeps its nominal share of the delay, so it is released before AZ at every delay
.param tclr={tw+clear_wake_end/sample_signal*delay}
.param iph={30n}

* supplies and reference
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
iref VDD IREF {73n*iref_scale}

* row control through 1 kohm, cycles after the signal sample as in the row
* the run starts inside the previous row (active=1) or in power-down (active=0); SAM and AZ stay
* asserted through power-down as the sequencer drives them, so no node floats in the operating point
* A previous row is past its column hold, so SAM starts low there and rises with its end; with EN
* and SAM both high the column sink's held gates would float in the operating point.
ven ens 0 pwl(0 {vdd*active} 20n {vdd*active} {20n+tr} 0 {tw} 0 {tw+tr} {vdd})
vsam sams 0 pwl(0 {vdd*(1-active)} 20n {vdd*(1-active)} {20n+tr} {vdd} {at(column_hold)} {vdd} {at(column_hold)+tr} 0)
vaz azs 0 pwl(0 {vdd} {ts} {vdd} {ts+tr} 0
+ {at(signal_window_end)} 0 {at(signal_window_end)+tr} {vdd} {at(sample_reset)} {vdd} {at(sample_reset)+tr} 0)
vclr clrs 0 pwl(0 0 {tw} 0 {tw+tr} {vdd} {tclr} {vdd} {tclr+tr} 0 {at(clear_pixel_start)} 0 {at(clear_pixel_start)+tr} {vdd}
+ {at(clear_pixel_end)} {vdd} {at(clear_pixel_end)+tr} 0 {at(clear_reset_start)} 0 {at(clear_reset_start)+tr} {vdd} {at(clear_reset_end)} {vdd} {at(clear_reset_end)+tr} 0)
vofs ofss 0 pwl(0 0 {at(offset_signal)} 0 {at(offset_signal)+tr} {vdd} {at(signal_window_end)} {vdd} {at(signal_window_end)+tr} 0
+ {at(offset_reset)} 0 {at(offset_reset)+tr} {vdd})
vdis diss 0 pwl(0 0 {at(signal_window_start)} 0 {at(signal_window_start)+tr} {vdd} {at(signal_window_end)} {vdd} {at(signal_window_end)+tr} 0
+ {at(reset_window_start)} 0 {at(reset_window_start)+tr} {vdd})
vsel sels 0 pwl(0 {vdd*active} 20n {vdd*active} {20n+tr} 0 {tw} 0 {tw+tr} {vdd})
vrst rsts 0 pwl(0 {vdd} 20n {vdd} {20n+tr} 0 {at(pixel_reset_start)} 0 {at(pixel_reset_start)+tr} {vdd} {at(pixel_reset_end)} {vdd} {at(pixel_reset_end)+tr} 0)
ren ens EN 1k
rsam sams SAM 1k
raz azs AZ 1k
rclr clrs CLR 1k
rofs ofss OFS 1k
rdis diss DIS 1k
rsel sels sel_in 1k
rrst rsts rst_in 1k

* row drivers
xlssel sel_in SEL sel_out_b VDD VDDH 0 level_shifter
xlsrst rst_in rst_out RSTB VDD VDDH 0 level_shifter

* pixel with its photodiode, integrated to a mid-level row during power-down
* The photodiode is ten times the usual 5 fF so that its leakage, which runs for a different time
* before each conversion, moves the references by a tenth as much and is not read as a wake error.
cpd PD 0 50f
iph PD 0 pwl(0 0 40n 0 {40n+tr} {iph} 840n {iph} {840n+tr} 0)
xpx COL RSTB SEL PD VDDH 0 pixel
cline COL 0 1p

xcol COL IREF EN SAM AZ OFS DIS CLR CMP VDD VDDH 0 column
* After the previous row's hold the line and CSB rest on leakage alone, and the operating point
* failed at fast_hot. 1 Tohm from every node to ground gives them a level; its 1 pA per volt moves a
* held node by less than 10 uV in a run.
.option rshunt=1e12
ccmp CMP 0 5f

* phase times for the control section, which cannot read parameters, as the values of idle sources
vmark_window1 mark_window1 0 dc {at(signal_window_start)}
vmark_window2 mark_window2 0 dc {at(reset_window_start)}
vmark_stop mark_stop 0 dc {at(reset_window_end)}
vmark_sample mark_sample 0 dc {ts}
vmark_hold mark_hold 0 dc {at(column_hold-5)}

.control
set num_threads=1
save v(DIS) v(CMP) v(VDD) v(PD) v(COL)
let tstop = @vmark_stop[dc]
let tfrom = @vmark_window1[dc] - 5n
let tfrom2 = @vmark_window2[dc] - 5n
tran 10n $&tstop
let vhalf = v(VDD)[0]/2
let tcmp = tfrom + 25n
let tcmp2 = tfrom2 + 25n
let tsig = -1
let trst = -1
meas tran tsig trig v(DIS) val=$&vhalf rise=1 td=$&tfrom targ v(CMP) val=$&vhalf rise=1 td=$&tcmp
meas tran trst trig v(DIS) val=$&vhalf rise=1 td=$&tfrom2 targ v(CMP) val=$&vhalf rise=1 td=$&tcmp2

* photodiode and line at the signal sample and just before the hold, for the leakage correction
let tsample = @vmark_sample[dc]
let thold = @vmark_hold[dc]
let pds = -1
let pdh = -1
let cols = -1
let colh = -1
meas tran pds find v(PD) at=$&tsample
meas tran pdh find v(PD) at=$&thold
meas tran cols find v(COL) at=$&tsample
meas tran colh find v(COL) at=$&thold
print tsig trst pds pdh cols colh > wake_run.txt
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
