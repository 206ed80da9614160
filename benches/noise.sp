* input-referred noise per conversion, a .noise estimate of each path, schematic
* ngspice has no periodic noise analysis, so each path is taken from .noise in the configuration
* where it acts and weighted in benches/noise_post.py. The figure is an estimate from .noise.
* The loop is opened and X, Y and VG are loaded, so the subcells' schematics are included here.
.include $ROOT/cells/sample_switch.spice
.include $ROOT/cells/level_shifter.spice
.include $ROOT/cells/amplifier.spice
.include $ROOT/cells/discharge.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/pixel.spice
.include $ROOT/cells/column_sink.spice

* supplies and reference
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
iref VDD IREF dc {73n*iref_scale} ac 1
ven EN 0 {vdd}
vofs OFS 0 {vdd}
vclr CLR 0 0
vaz AZ 0 {vdd}
vdis DIS 0 0
vsam SAM 0 {vdd}
vsel SELIN 0 {vdd}

* column line: one selected pixel with its photodiode held, the column sink fed from the bias
* Reset and full-scale PD levels, from the pixel's reset feedthrough and the 0.82 V/V slope, set
* the held gates' share of the difference of the two samples.
.param vpd={vddh-0.6} vpd_reset={vddh+0.09} vpd_full={vddh-0.9}
vpd PD 0 dc {vpd} ac 1
vrstb RSTB 0 {vddh}
vmark_reset mark_reset 0 dc {vpd_reset}
vmark_full mark_full 0 dc {vpd_full}
xlssel SELIN SEL SELB VDD VDDH 0 level_shifter
xpix COL RSTB SEL PD VDDH 0 pixel
ccol COL 0 1p
xlsen EN ENH ENHB VDD VDDH 0 level_shifter
xls SAM SAMH SAMHB VDD VDDH 0 level_shifter
* The sink's SAMHB is tied low, as while SAM is high, also when the decisions open the sampling
* switch. Cut as after the column hold, the sink would leave the line to the follower's leakage,
* and the operating point failed at the crossed corners.
xsink COL ICOL ENH ENHB 0 VDDH 0 column_sink

* From wake to the column hold both sink gates are held on their capacitors, the hold switches
* open. A bench inductor keeps each at its replica's level in the operating point and opens above
* 0.2 Hz, so the replica's noise does not reach the line, as in the row. vhc and vhg move the held
* levels to those of the power-down operating point for the first row after a long power-down.
vhc HC xsink.r dc 0
lhc HC xsink.c 1t
vhg HG xsink.q dc 0
lhg HG xsink.g 1t
xsw COL CSB SAMH SAMHB VDDH 0 sample_switch

* amplifier with its comparator load, the sink steered to the dump
* The auto-zero switch reaches X through a 0 V source. Its current, integrated, is the charge that
* each opening freezes on X, whatever the parasitics of X.
xamp CSB X XAZ Y AZ OFS CLR VBN VCN EN VDD 0 amplifier
vazsense XAZ X 0
hazsense AZI 0 vazsense 1
xdis X DIS CMP VG VC1 VC2 VDD 0 discharge
xbias IREF EN VG VC1 VC2 VBN VCN VBC ICOL VDD 0 bias
xcmp Y X CMP VBC EN AZ VDD 0 comparator

* wires of X, Y and VG as the drawn core's extraction gives them, rounded
* X carries half of Cs in wire and gates, and the charge frozen on X counts all of it.
cwx X 0 250f
cwxy X Y 90f
cwxc X CSB 20f
cwy Y 0 250f
cwyc Y CSB 40f
ccmp CMP 0 5f
cwvg VG 0 330f

* Every node has 1 Tohm to ground, so that the operating point with the switch current's 0 V source
* in the loop converges at the crossed corners without the transient fallback.
.option rshunt=1e12

* A 1 GH bench inductor holds X at Y in the conversion operating point and opens above 1 Hz.
* A resistor there carried the gate and junction leakage of X, and even 0.2 mV of the offset that
* it left drove the comparator out of its linear range. Gains are read at 100 kHz.
ldc Y X 1g
ix 0 X dc 0 ac 0

* a second sink on a bias of its own, its drain held at a typical X level, current read by a
* noiseless transimpedance; sharing the main bias would hang a second gate on VG
iref2 VDD IREF2 dc {73n*iref_scale} ac 0
xbias2 IREF2 EN VG2 VC12 VC22 VBN2 VCN2 VBC2 VDD VDD 0 bias
cwvg2 VG2 0 330f
* Its stop latch holds either state with DIS high, and a nodeset still let the operating point set it
* at slow_cold, which steered the sink to the dump and read no sink noise. STOP is held at VSS, where
* the latch's own drive holds it once cleared, so the source carries no current.
vdis2 DIS2 0 {vdd}
xdis2 SD DIS2 0 VG2 VC12 VC22 VDD 0 discharge
vstop2 xdis2.stop 0 0
vsense SX SD 0
vsx SX 0 {vdd-0.4}
hsense SINK 0 vsense 1

* rppd thermal noise check
xrtest RT 0 0 rppd w=0.5u l=192u
itest 0 RT dc 1u ac 1

.control
set num_threads=1
op
let vsupply = v(vdd)
set supply = "$&vsupply"
let rtest = v(rt) / 1u
let cs = @c.xamp.xcs1.c1[capacitance] + @c.xamp.xcs2.c1[capacitance] + @c.xamp.xcs3.c1[capacitance] + @c.xamp.xcs4.c1[capacitance] + @c.xamp.xcs5.c1[capacitance] + @c.xamp.xcs6.c1[capacitance]
let cs = cs + @c.xamp.xcs7.c1[capacitance] + @c.xamp.xcs8.c1[capacitance] + @c.xamp.xcs9.c1[capacitance] + @c.xamp.xcs10.c1[capacitance] + @c.xamp.xcs11.c1[capacitance] + @c.xamp.xcs12.c1[capacitance]
let cf = @c.xamp.xcf1.c1[capacitance] + @c.xamp.xcf2.c1[capacitance] + @c.xamp.xcf3.c1[capacitance] + @c.xamp.xcf4.c1[capacitance] + @c.xamp.xcf5.c1[capacitance] + @c.xamp.xcf6.c1[capacitance]
let cf = cf + @c.xamp.xcf7.c1[capacitance] + @c.xamp.xcf8.c1[capacitance] + @c.xamp.xcf9.c1[capacitance] + @c.xamp.xcf10.c1[capacitance] + @c.xamp.xcf11.c1[capacitance] + @c.xamp.xcf12.c1[capacitance]
let cf = cf + @c.xamp.xcf13.c1[capacitance] + @c.xamp.xcf14.c1[capacitance] + @c.xamp.xcf15.c1[capacitance] + @c.xamp.xcf16.c1[capacitance] + @c.xamp.xcf17.c1[capacitance] + @c.xamp.xcf18.c1[capacitance]
let cf = cf + @c.xamp.xcf19.c1[capacitance] + @c.xamp.xcf20.c1[capacitance] + @c.xamp.xcf21.c1[capacitance] + @c.xamp.xcf22.c1[capacitance] + @c.xamp.xcf23.c1[capacitance] + @c.xamp.xcf24.c1[capacitance]
let isink = i(vsense)

print cs cf rtest isink > noise_values.txt

* held levels: the replica in the row and in power-down
* values that later analyses need are kept in variables, because each analysis starts a new plot
let hold_gate_c = @c.xsink.xch.c1[capacitance]
let hold_cascode_c = @c.xsink.xcg.c1[capacitance]
let value = v(xsink.r)
set r_row = "$&value"
let value = v(xsink.q)
set q_row = "$&value"
let value = @vpd[dc]
set vpd_rest = "$&value"
let value = @vmark_reset[dc]
set vpd_reset = "$&value"
let value = @vmark_full[dc]
set vpd_full = "$&value"
set hold_c = "$&hold_gate_c"
set hold_g = "$&hold_cascode_c"
alter ven dc=0
op
let shift_gate = v(xsink.r) - $r_row
let shift_cascode = v(xsink.q) - $q_row
set shift_gate = "$&shift_gate"
set shift_cascode = "$&shift_cascode"
alter ven dc=$supply

* line moved by 1 mV on each held gate, at the reset and full-scale levels of PD
alter vpd dc=$vpd_reset
op
let value = v(col)
set col_rest = "$&value"
alter vhc dc=1m
op
let gain = (v(col) - $col_rest) / 1m
set gain_gate_reset = "$&gain"
alter vhc dc=0
alter vhg dc=1m
op
let gain = (v(col) - $col_rest) / 1m
set gain_cascode_reset = "$&gain"
alter vhg dc=0
alter vpd dc=$vpd_full
op
let value = v(col)
set col_rest = "$&value"
alter vhc dc=1m
op
let gain = (v(col) - $col_rest) / 1m
set gain_gate_full = "$&gain"
alter vhc dc=0
alter vhg dc=1m
op
let gain = (v(col) - $col_rest) / 1m
set gain_cascode_full = "$&gain"
alter vhg dc=0
alter vpd dc=$vpd_rest
let hold_gate_c = $hold_c
let hold_cascode_c = $hold_g
let gain_gate_reset = $gain_gate_reset
let gain_gate_full = $gain_gate_full
let gain_cascode_reset = $gain_cascode_reset
let gain_cascode_full = $gain_cascode_full
let shift_gate = $shift_gate
let shift_cascode = $shift_cascode
print hold_gate_c hold_cascode_c gain_gate_reset gain_gate_full gain_cascode_reset gain_cascode_full shift_gate shift_cascode > hold_values.txt

* rppd check: its voltage noise against 4kTR
noise v(rt) itest dec 5 1k 1meg
setplot previous
wrdata noise_rppd.txt onoise_spectrum

* sampling: the auto-zero switch's current, whose integral is the charge frozen on X at each opening
* column: charge that the sampling switch holds on Cs at its opening, auto-zero open
* each for a row in steady operation, then with the gates held at their power-down levels
alter vaz dc=$supply
noise v(azi) vpd dec 20 10 100g
setplot previous
wrdata noise_sampling.txt onoise_spectrum
alter vaz dc=0
noise v(csb,x) vpd dec 20 1 100g
setplot previous
wrdata noise_column.txt onoise_spectrum
alter vhc dc=$shift_gate
alter vhg dc=$shift_cascode
alter vaz dc=$supply
noise v(azi) vpd dec 20 10 100g
setplot previous
wrdata noise_sampling_first.txt onoise_spectrum
alter vaz dc=0
noise v(csb,x) vpd dec 20 1 100g
setplot previous
wrdata noise_column_first.txt onoise_spectrum
alter vhc dc=0
alter vhg dc=0


* sink current, and the filtered gate that carries the reference noise
noise v(sink) iref2 dec 20 1 100meg
setplot previous
wrdata noise_sink.txt onoise_spectrum
noise v(vg2) iref2 dec 20 1 100meg
setplot previous
wrdata noise_gate.txt onoise_spectrum
alter iref acmag=0
alter vpd acmag=0
alter iref2 acmag=1
ac dec 20 1 100meg
wrdata gate_transfer.txt v(sink) v(vg2) v(iref2)
alter iref2 acmag=0

* decisions, with the column held on Cs
alter vsam dc=0
noise v(xcmp.a3p,xcmp.a3m) ix dec 20 10 10g
setplot previous
wrdata noise_decision.txt onoise_spectrum
alter ix acmag=1
ac dec 20 10 10g
wrdata decision_transfer.txt v(xcmp.a3p,xcmp.a3m) v(y,x) v(y)
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
