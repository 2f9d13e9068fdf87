* oneshot: deadband width over temperature and supply

.param tph = 4.7619u

Vdd vdd 0 {vdd}
Vss vss 0 0

* Phase sources follow the supply, as the logic's bridges do. Hold lasts until the first edge, then
* ph1 falls at 0.3 us, ph2 at 5.06 us and ph1 again at 9.82 us.
Vu1 u1 0 pulse(1 0 0.3u 0.5n 0.5n {tph - 0.5n} {2*tph})
Vuh uh 0 pwl(0 1 0.3u 1 0.3005u 0)
Bph1 ph1s 0 v = v(vdd) * v(u1)
Bph2 ph2s 0 v = v(vdd) * max(1 - v(u1), v(uh))
Bhold holds 0 v = v(vdd) * v(uh)
Rph1 ph1s ph1 100
Rph2 ph2s ph2 100
Rhold holds hold 100

Ibias ibias 0 10u
Xdut vdd vss ph1 ph2 hold ibias pass oneshot
Cload pass 0 50f

.control
save vdd ph1 ph2 pass xdut.vth
let corner_temp = $temp
let corner_vdd = 0
let temps = vector(6)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let temps[3] = 125
let td1 = vector(6)
let td2 = vector(6)
let tfall = vector(6)
let failures = 0
let k = 0
while k < 6
  if k < 4
    let tk = temps[k]
    option temp = $&tk
  else
    let tk = corner_temp
    option temp = $&tk
    let vk = corner_vdd - 0.05 + 0.1 * (k - 4)
    alter vdd dc = $&vk
  end
  tran 0.1n 10.1u 0 0.25n
  if k = 0
    let corner_vdd = v(vdd)[0]
  end
  let vnow = v(vdd)[0]
  let half = 0.5 * vnow
  let w1 = -1
  let w2 = -1
  let f1 = -1
  let f2 = -1
  meas tran w1 trig v(ph1) val=$&half fall=2 targ v(pass) val=$&half rise=3
  meas tran w2 trig v(ph2) val=$&half fall=1 targ v(pass) val=$&half rise=2
* pass is high in hold, so its first fall is at the end of hold
  meas tran f1 trig v(ph1) val=$&half fall=2 targ v(pass) val=$&half fall=3
  meas tran f2 trig v(ph2) val=$&half fall=1 targ v(pass) val=$&half fall=2
  meas tran vt avg v(xdut.vth) from=6u to=9u
  if w1 < 0 | w2 < 0 | f1 < 0 | f2 < 0
    let failures = failures + 1
  end
  let td1[k] = w1 * 1e9
  let td2[k] = w2 * 1e9
  let tfall[k] = 0.5 * (f1 + f2 + abs(f1 - f2)) * 1e9
  echo "run $&k temp $&tk vdd $&vnow w1 $&w1 w2 $&w2 f1 $&f1 f2 $&f2 vth $&vt"
  let k = k + 1
end

let tavg = 0.5 * (td1 + td2)
let line27 = tavg[0] + (tavg[3] - tavg[0]) * 67 / 165
let line85 = tavg[0] + (tavg[3] - tavg[0]) * 125 / 165
let dev27 = abs(tavg[1] - line27)
let dev85 = abs(tavg[2] - line85)
let bow = 0.5 * (dev27 + dev85 + abs(dev27 - dev85))
let widthdiff = vecmax(abs(td1 - td2))
let dtddv = (tavg[5] - tavg[4]) / 0.1
let fallmax = vecmax(tfall)

let td_m40 = tavg[0]
let td_27 = tavg[1]
let td_85 = tavg[2]
let td_125 = tavg[3]
if failures = 0
  echo "td_ns_m40 = $&td_m40"
  echo "td_ns_27 = $&td_27"
  echo "td_ns_85 = $&td_85"
  echo "td_ns_125 = $&td_125"
  echo "td_bow_ns = $&bow"
  echo "td_width_diff_ns = $&widthdiff"
  echo "dtd_dvdd_ns_per_v = $&dtddv"
  let dtddv_size = abs(dtddv)
  echo "dtd_dvdd_size_ns_per_v = $&dtddv_size"
  echo "fall_delay_ns = $&fallmax"
else
  echo "measure failures: $&failures"
end
.endc
.end
