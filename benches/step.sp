Whole channel with a 3.6 mV step at the sensor pins
.include spice/isoblank.spice
.include benches/channel_bench.spice

* 3.6 mV is 20 K of delta-VBE; both sense lines see 1 kOhm
.param rsense=1k
.param step_size=3.6m
.param step_time=130u

* At 1e-3 the solver let the readings at ss wander by up to 57 uV over two chopping periods, and
* 3e-4 holds them within 1 uV.
.option reltol=3e-4

.control
save v(outp) v(outn) v(e1) v(e8) v(xchannel.ph1)
tran 20n 240u
let vout = v(outp) - v(outn)
let dvbe = v(e8) - v(e1)
let period = 20 * 476.19e-9
* the last three whole periods of the run
meas tran t_end when v(xchannel.ph1)=0.9 rise=last
let t_end_1 = t_end - 3 * period
let t_end_2 = t_end - 2 * period
let t_end_3 = t_end - period
meas tran end_1 avg vout from=$&t_end_1 to=$&t_end_2
meas tran end_2 avg vout from=$&t_end_2 to=$&t_end_3
meas tran end_3 avg vout from=$&t_end_3 to=$&t_end
meas tran dvbe_end avg dvbe from=$&t_end_3 to=$&t_end
let end_mv_1 = 1000 * end_1
let end_mv_2 = 1000 * end_2
let end_mv_3 = 1000 * end_3
let dvbe_end_mv = 1000 * dvbe_end
print end_mv_1 end_mv_2 end_mv_3 dvbe_end_mv
* the output from 100 us after the late step on, for the comparison of the two runs
set wr_singlescale
wrdata output.txt vout
.endc
.end
