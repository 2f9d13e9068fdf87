Deadband widths after each phase edge, for the model's window

.param tph = 4.7619u

Vdd vdd 0 {vdd}
Vss vss 0 0

* hold until 0.3 us, then ph1 falls at 0.3 us, ph2 at 5.06 us and ph1 again at 9.82 us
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
save vdd ph1 ph2 pass
tran 0.1n 10.1u 0 0.25n
let half = 0.5 * v(vdd)[0]
* the width after a ph1 edge starts where ph2 falls, and after a ph2 edge where ph1 falls
meas tran after_ph1 trig v(ph2) val=$&half fall=1 targ v(pass) val=$&half rise=2
meas tran after_ph2 trig v(ph1) val=$&half fall=2 targ v(pass) val=$&half rise=3
* how long pass takes to fall after each phase edge
meas tran fall_after_ph1 trig v(ph2) val=$&half fall=1 targ v(pass) val=$&half fall=2
meas tran fall_after_ph2 trig v(ph1) val=$&half fall=2 targ v(pass) val=$&half fall=3
let td_ph1_ns = 1e9 * after_ph1
let td_ph2_ns = 1e9 * after_ph2
echo "td_ph1_ns = $&td_ph1_ns"
echo "td_ph2_ns = $&td_ph2_ns"
let pass_delay_ns = 0.5e9 * (fall_after_ph1 + fall_after_ph2)
echo "pass_delay_ns = $&pass_delay_ns"
.endc
.end
