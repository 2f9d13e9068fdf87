Settled amplitude of the amplified delta-VBE, blocks of the channel under mismatch
* The logic's four outputs come from sources with its bridges' 0.5 ns edges. Hold is shortened
* to 6.2 us, because only the preamplifier must settle here, and 30 samples at two temperatures
* would otherwise spend most of their time in hold.

.param tclk=476.19n
.param thalf={10*tclk}
.param thold={13*tclk}
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 1
vhold hold 0 pwl(0 {vdd} {thold} {vdd} {thold+0.5n} 0)
vph1 ph1 0 pulse({vdd} 0 {thold+thalf} 0.5n 0.5n {thalf-0.5n} {2*thalf})
vph2 ph2 0 pulse({vdd} 0 {thold} 0.5n 0.5n {thalf-0.5n} {2*thalf})
vbias_pulse bias_pulse 0 pulse(0 {vdd} {thold} 0.5n 0.5n {tclk-0.5n} {thalf})

.include benches/mismatch_blocks.spice

.control
* one of the filter's drawn resistors, which benches/mismatch_filter.sp must read the same
let filter_r2_ohm = @r.xfilter.xr2p.x0.rbody[resistance]
print filter_r2_ohm
save v(xpre.outp) v(xpre.outn) v(ph1)
tran 5n 16.2u
* the preamplifier output at the end of the first ph1 half after hold and of the ph2 half after it
let preamp_out = v(xpre.outp) - v(xpre.outn)
let preamp_common = (v(xpre.outp) + v(xpre.outn)) / 2
meas tran t_fall when v(ph1)=0.9 fall=1
meas tran t_rise when v(ph1)=0.9 rise=1 td=$&t_fall
let t_first = t_fall - 2e-9
let t_second = t_rise - 2e-9
meas tran v_first find preamp_out at=$&t_first
meas tran v_second find preamp_out at=$&t_second
meas tran common_first find preamp_common at=$&t_first
meas tran common_second find preamp_common at=$&t_second
let amplitude_mv = 1000 * abs(v_first - v_second) / 2
let first_mv = 1000 * v_first
let second_mv = 1000 * v_second
let common_mv = 1000 * (common_first + common_second) / 2
print amplitude_mv first_mv second_mv common_mv
.endc
.end
