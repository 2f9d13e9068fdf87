Deadband widths under a supply ripple locked to the phase edges, for the ripple model

* The ripple has the whole-channel fixture's parameters, with the clock edge that moves the phases at
* 0.3 us. The phases are copied from the rippled supply, as the logic's buffers drive them.
.param tph = 4.7619u
.param tclk = 476.19n
.param ripple=0
.param ripple_phase=0
.param ripple_duty=0

Vsupply vdd_source 0 {vdd}
Vripple vdd_sine vdd_source sin(0 {ripple_duty > 0 ? 0 : ripple} {1/tclk} 0.3u 0 {ripple_phase})
Vsquare vdd vdd_sine pulse({-2 * ripple * ripple_duty} {ripple_duty > 0 ? 2 * ripple * (1 - ripple_duty) : 0}
+ {0.2995u + tclk * (1 - ripple_phase / 360 - floor(1 - ripple_phase / 360))} 1n 1n
+ {max(ripple_duty, 0.01) * tclk - 1n} {tclk})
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
save vdd_source ph1 ph2 pass
tran 0.1n 10.1u 0 0.25n
let half = 0.5 * v(vdd_source)[0]
meas tran after_ph1 trig v(ph2) val=$&half fall=1 targ v(pass) val=$&half rise=2
meas tran after_ph2 trig v(ph1) val=$&half fall=2 targ v(pass) val=$&half rise=3
let td_ph1_ns = 1e9 * after_ph1
let td_ph2_ns = 1e9 * after_ph2
print td_ph1_ns td_ph2_ns
.endc
.end
