* filter and its switches from power-up through hold and chopping, preamplifier outputs from sources

.param tph = 4.7619u
.param thold = 49.5u
* preamplifier differential output that puts about 430 mV at the filter output
.param vd = 0.213

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Xbias vdd vss ibn_pre ibn_osh ibn_flt iref_fe vcm_pre vcm_out bias
Xmirror vdd vss iref_fe f1 f8 mirror
* force lines at the emitters' level
Vf1 f1 0 0.8
Vf8 f8 0 0.75

* logic: hold with both phases on until thold, then ph1 for the first half period
Vu1 u1 0 pulse(1 0 {thold + tph} 0.5n 0.5n {tph - 0.5n} {2*tph})
Vuh uh 0 pwl(0 1 {thold} 1 {thold + 0.5n} 0)
Bph1 ph1 0 v = v(vdd) * v(u1)
Bph2 ph2 0 v = v(vdd) * max(1 - v(u1), v(uh))
Bhold hold 0 v = v(vdd) * v(uh)
Vbp bias_pulse 0 0

Xdrivers vdd vss ph1 ph2 bias_pulse hold pass en1 en1_n en2 en2_n eq eq_n rb_en_unused pass_on pass_n preamp_drivers
Xoneshot vdd vss ph1 ph2 hold ibn_osh pass oneshot

* Preamplifier core with R_b closed. Its amplifier outputs are held by the sources below at vcm_pre
* in hold, and then at the chopped level, swapping 5 ns after each phase edge over 30 ns.
Vs1 s1 0 0.85
Vs8 s8 0 0.85
Vrben rb_en 0 {vdd}
Xpre vdd vss s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibn_pre vcm_pre outp_pre outn_pre preamp_core
Vu2 u2 0 pulse(1 0 {thold + tph + 5n} 30n 30n {tph - 30n} {2*tph})
Bon xpre.outn 0 v = {vdd/4} + {vd/2} * (2 * v(u2) - 1) * (1 - v(uh))
Bop xpre.outp 0 v = {vdd/4} - {vd/2} * (2 * v(u2) - 1) * (1 - v(uh))

* filter, inputs crossed as in the channel, and the next stage
Xdut vdd vss outn_pre outp_pre ph1 ph2 ibn_flt vcm_out outp outn filter
Clp outp 0 2p
Cln outn 0 2p

.control
save outp outn ph1 vcm_out
tran 5n 150u
let vout = v(outp) - v(outn)
let cm_error = abs(0.5 * (v(outp) + v(outn)) - v(vcm_out))

* the last whole chopping period, and the one 10 us before it
meas tran t_end when v(ph1)=0.9 rise=last
let t_start = t_end - 2 * 4.7619e-6
let t_before = t_start - 10e-6
let t_before_end = t_end - 10e-6
meas tran out_avg avg vout from=$&t_start to=$&t_end
meas tran out_max max vout from=$&t_start to=$&t_end
meas tran out_min min vout from=$&t_start to=$&t_end
meas tran out_before avg vout from=$&t_before to=$&t_before_end

* Output common mode back within 20 mV of vcm_out for good, from the supply's 1 us ramp. If it
* never strays, the measure keeps the end of the ramp.
let t_cm = 1e-6
meas tran t_cm when cm_error=0.02 fall=last

let hold_out_mv = 1000 * out_avg
let hold_ripple_mv = 1000 * (out_max - out_min)
let hold_change_mv = 1000 * (out_avg - out_before)
let hold_cm_recovery_us = 1e6 * (t_cm - 1e-6)
echo "hold_out_mv = $&hold_out_mv"
echo "hold_ripple_mv = $&hold_ripple_mv"
echo "hold_change_mv = $&hold_change_mv"
echo "hold_cm_recovery_us = $&hold_cm_recovery_us"
.endc
.end
