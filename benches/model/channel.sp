Whole channel at one temperature for the model's comparison, with its split into blocks
.include spice/isoblank.spice
.include benches/channel_bench.spice

* At the default 1e-3 a 20 ns run at ss read 14 to 160 uV (up to 0.11 K) from one at 3e-4.
.option reltol=3e-4

.control
save v(outp) v(outn) v(xchannel.ph1) v(xchannel.pass) v(xchannel.xpre.outp) v(xchannel.xpre.outn) v(s1) v(s8)
* a 20 ns step reads within 3 uV of a 5 ns step
tran 20n 220u
let vout = v(outp) - v(outn)
let dvbe = v(s8) - v(s1)
let preamp_out = v(xchannel.xpre.outp) - v(xchannel.xpre.outn)
let period = 20 * 476.19e-9
meas tran t_end when v(xchannel.ph1)=0.9 rise=last
let t_start = t_end - period
let t_second = t_start - period
let t_first = t_second - period
meas tran vout_avg avg vout from=$&t_start to=$&t_end
meas tran vout_second avg vout from=$&t_second to=$&t_start
meas tran vout_first avg vout from=$&t_first to=$&t_second
meas tran dvbe_avg avg dvbe from=$&t_start to=$&t_end
* the preamplifier's output demodulated and averaged over the pass windows of the last period
let demodulated = preamp_out * (2 * (v(xchannel.ph1) gt 0.9) - 1) * (v(xchannel.pass) gt 0.9)
let passing = v(xchannel.pass) gt 0.9
meas tran demodulated_avg avg demodulated from=$&t_start to=$&t_end
meas tran passing_avg avg passing from=$&t_start to=$&t_end
let preamp_mv = 1000 * abs(demodulated_avg) / passing_avg
* the sense lines 2 ns before the last two phase edges, where Cin has taken its charge
meas tran t_fall when v(xchannel.ph1)=0.9 fall=last
let t_before_rise = t_end - 2e-9
let t_before_fall = t_fall - 2e-9
meas tran dvbe_at_rise find dvbe at=$&t_before_rise
meas tran dvbe_at_fall find dvbe at=$&t_before_fall
let dvbe_sampled_mv = 500 * (dvbe_at_rise + dvbe_at_fall)
let vout_mv = 1000 * vout_avg
let vout_mv_1 = 1000 * vout_first
let vout_mv_2 = 1000 * vout_second
let vout_mv_3 = vout_mv
let dvbe_mv = 1000 * dvbe_avg
print vout_mv dvbe_mv dvbe_sampled_mv preamp_mv vout_mv_1 vout_mv_2 vout_mv_3
.endc
.end
