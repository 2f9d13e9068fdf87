Isoblank whole channel from power-up
.include spice/isoblank.spice
.include benches/channel_bench.spice

* At 1e-3 the solver let the readings at ss wander by up to 57 uV over two chopping periods, and
* 3e-4 holds them within 1 uV.
.option reltol=3e-4

.control
save v(outp) v(outn) v(xchannel.ph1) v(xchannel.hold) v(s1) v(s8) v(rst_n) i(vstep)
* The bias pulse now acts inside the plate short, on the DC error alone, so a 20 ns step reads
* within 3 uV of a 5 ns step. The channel settles within 7 uV by 210 us at every corner.
tran 20n 220u
let vout = v(outp) - v(outn)
let dvbe = v(s8) - v(s1)
let period = 20 * 476.19e-9
* the last three whole chopping periods, each from one rising edge of ph1 to the next
meas tran t_end when v(xchannel.ph1)=0.9 rise=last
let t_start = t_end - period
let t_second = t_start - period
let t_first = t_second - period
meas tran vout_avg avg vout from=$&t_start to=$&t_end
meas tran vout_second avg vout from=$&t_second to=$&t_start
meas tran vout_first avg vout from=$&t_first to=$&t_second
meas tran vout_max max vout from=$&t_start to=$&t_end
meas tran vout_min min vout from=$&t_start to=$&t_end
meas tran dvbe_avg avg dvbe from=$&t_start to=$&t_end
* hold must last at least 40 us after the reset is released at 1 us
meas tran t_hold when v(xchannel.hold)=0.9 fall=1
let hold_us = 1e6 * (t_hold - 1e-6)
* In hold both chopper phases tie S1 to S8, so the sense lines carry current until it ends
let t_hold_from = t_hold - 10e-6
meas tran sense_hold avg i(vstep) from=$&t_hold_from to=$&t_hold
meas tran sense_chopping avg i(vstep) from=$&t_start to=$&t_end
let sense_hold_ua = 1e6 * abs(sense_hold)
let sense_chopping_na = 1e9 * abs(sense_chopping)
let kelvin = $temp + 273.15
let ideal = 8 * 8.617333e-5 * kelvin * ln(8)
let vout_mv = 1000 * vout_avg
let vout_mv_1 = 1000 * vout_first
let vout_mv_2 = 1000 * vout_second
let vout_mv_3 = vout_mv
let dvbe_mv = 1000 * dvbe_avg
let ripple_pp_mv = 1000 * (vout_max - vout_min)
let gain_error_pct = 100 * (vout_avg / ideal - 1)
let temp_read_c = vout_avg / (8 * 8.617333e-5 * ln(8)) - 273.15
print vout_mv dvbe_mv ripple_pp_mv temp_read_c gain_error_pct hold_us sense_hold_ua sense_chopping_na
print vout_mv_1 vout_mv_2 vout_mv_3
* the power-up, for the first valid reading
set wr_singlescale
wrdata power_up.txt vout v(xchannel.ph1) v(xchannel.hold) v(rst_n)
.endc
.end
