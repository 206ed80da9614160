* column offset and full-scale span, dark and full-scale conversions
.param vin=0.4 vrst=1.9 t0=100n
.include $ROOT/benches/core_rig.sp
.option method=gear
* reltol=1e-3 here wins over the 1e-4 of signoff's header (doc/notes/solver_tolerance.rst)
.option klu reltol=1e-3

* MOS, resistor and MIM mismatch: signoff loads the corner's mismatch sections for each sample
* and drops these lines, which only mark the deck as statistical.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch

.control
set num_threads=1
save v(dis) v(cmp) v(vdd)
let levels = vector(2) * 0.8
let tout = vector(2) * 0 - 1
let k = 0
while k < 2
  let level = levels[k]
  alterparam vin = $&level
  reset
  tran 4n 7.8u
  let vhalf = v(vdd)[0] / 2

  * every measure starts from a failing value, so a missed one is never a stale figure
  let tdis1 = -1
  let tdis2 = -1
  let tsig = -1
  let trst = -1
  meas tran tdis1 when v(dis)=$&vhalf rise=1
  meas tran tdis2 when v(dis)=$&vhalf rise=2
  let after1 = tdis1 + 10n
  let after2 = tdis2 + 10n
  meas tran tsig trig v(dis) val=$&vhalf rise=1 targ v(cmp) val=$&vhalf rise=1 td=$&after1
  meas tran trst trig v(dis) val=$&vhalf rise=2 targ v(cmp) val=$&vhalf rise=1 td=$&after2
  if tdis1 < 0 | tdis2 < 0 | tsig < 0 | trst < 0
    echo "matching: level $&level did not cross, no figure"
    quit 1
  end
  let tout[k] = tsig - trst
  echo level $&level V: signal $&tsig s, reset $&trst s
  let k = k + 1
end
let offset = tout[0] / 4n
let span = (tout[1] - tout[0]) / 4n
echo offset_lsb = $&offset
echo fs_span_lsb = $&span
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
