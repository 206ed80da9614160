* linearity of the time output, 17 levels of signal and reset conversions
.param vin=0.4 vrst=1.9 t0=100n
.include $ROOT/benches/core_rig.sp
.option method=gear

.control
set num_threads=1
save v(dis) v(cmp) v(vdd) v(xdut.x) v(xdut.y)
let delay_worst = 0
let levels = vector(17) * 0.05
let tout = vector(17) * 0
let crossed = vector(17) * 0
let missed = 0
let k = 0
while k < 17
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
  let tcross = -1
  let tdecide = -1
  meas tran tdis1 when v(dis)=$&vhalf rise=1
  meas tran tdis2 when v(dis)=$&vhalf rise=2
  let after1 = tdis1 + 10n
  let after2 = tdis2 + 10n
  meas tran tsig trig v(dis) val=$&vhalf rise=1 targ v(cmp) val=$&vhalf rise=1 td=$&after1
  meas tran trst trig v(dis) val=$&vhalf rise=2 targ v(cmp) val=$&vhalf rise=1 td=$&after2
  meas tran tcross when v(xdut.y)=v(xdut.x) rise=1 td=$&after1
  meas tran tdecide when v(cmp)=$&vhalf rise=1 td=$&after1
  if tdis1 > 0 & tdis2 > 0 & tsig > 0 & trst > 0 & tcross > 0 & tdecide > tcross
    let crossed[k] = 1
    let tout[k] = tsig - trst
    let delay = tdecide - tcross
    if delay > delay_worst
      let delay_worst = delay
    end
  else
    let missed = missed + 1
  end
  echo level $&level V: signal $&tsig s, reset $&trst s
  let k = k + 1
end
print levels tout crossed > linearity_times.txt
if missed > 0
  echo "linearity: $&missed levels did not cross, no figure"
  quit 1
end
let delay_ns = delay_worst * 1e9
echo comparator_delay_ns = $&delay_ns
.endc
.end
