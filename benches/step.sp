Whole channel with a 3.6 mV step at the sensor pins
.include spice/isoblank.spice
.include benches/channel_bench.spice

* 3.6 mV is 20 K of delta-VBE; both sense lines see 1 kOhm
.param rsense=1k
.param step_size=3.6m
.param step_time=170u

* At 1e-3 the solver let the readings at ss wander by up to 57 uV over two chopping periods, and
* 3e-4 holds them within 1 uV.
.option reltol=3e-4

.control
save v(outp) v(outn) v(e1) v(e8) v(xchannel.ph1)
tran 5n 280u
let vout = v(outp) - v(outn)
let dvbe = v(e8) - v(e1)
let period = 20 * 476.19e-9
* three chopping periods before 170 us, where the late step comes
meas tran t_before when v(xchannel.ph1)=0.9 rise=1 td=150u
let t_before_1 = t_before - 2 * period
let t_before_2 = t_before - period
let t_before_end = t_before + period
meas tran before_1 avg vout from=$&t_before_1 to=$&t_before_2
meas tran before_2 avg vout from=$&t_before_2 to=$&t_before
meas tran before_3 avg vout from=$&t_before to=$&t_before_end
meas tran dvbe_before avg dvbe from=$&t_before to=$&t_before_end
* and the last three whole periods of the run
meas tran t_end when v(xchannel.ph1)=0.9 rise=last
let t_end_1 = t_end - 3 * period
let t_end_2 = t_end - 2 * period
let t_end_3 = t_end - period
meas tran end_1 avg vout from=$&t_end_1 to=$&t_end_2
meas tran end_2 avg vout from=$&t_end_2 to=$&t_end_3
meas tran end_3 avg vout from=$&t_end_3 to=$&t_end
meas tran dvbe_end avg dvbe from=$&t_end_3 to=$&t_end
let before_mv_1 = 1000 * before_1
let before_mv_2 = 1000 * before_2
let before_mv_3 = 1000 * before_3
let end_mv_1 = 1000 * end_1
let end_mv_2 = 1000 * end_2
let end_mv_3 = 1000 * end_3
let dvbe_before_mv = 1000 * dvbe_before
let dvbe_end_mv = 1000 * dvbe_end
print before_mv_1 before_mv_2 before_mv_3 dvbe_before_mv
print end_mv_1 end_mv_2 end_mv_3 dvbe_end_mv
* the output from 100 us after the late step on, for the comparison of the two runs
set wr_singlescale
wrdata output.txt vout
.endc
.end
