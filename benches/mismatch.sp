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

xbias vdd 0 ibn_pre ibn_osh ibn_flt iref_fe vcm_pre vcm_out bias
xmirror vdd 0 iref_fe f1 f8 mirror
xdrv vdd 0 ph1 ph2 bias_pulse hold pass en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n preamp_drivers
xpre vdd 0 s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibn_pre vcm_pre outp_pre outn_pre preamp_core
xoneshot vdd 0 ph1 ph2 hold ibn_osh pass oneshot
xfilter vdd 0 outn_pre outp_pre ph1 ph2 ibn_flt vcm_out outp outn filter

rforce1 f1 e1 50
cforce1 f1 0 1p
rforce8 f8 e8 50
cforce8 f8 0 1p
rsense1 e1 s1 100
csense1 s1 0 1p
rsense8 e8 s8 100
csense8 s8 0 1p
xsensor e1 e8 0 pnp_pair

cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(xpre.outp) v(xpre.outn) v(ph1)
tran 5n 16.2u
* the preamplifier output at the end of the first ph1 half after hold and of the ph2 half after it
let preamp_out = v(xpre.outp) - v(xpre.outn)
meas tran t_fall when v(ph1)=0.9 fall=1
meas tran t_rise when v(ph1)=0.9 rise=1 td=$&t_fall
let t_first = t_fall - 2e-9
let t_second = t_rise - 2e-9
meas tran v_first find preamp_out at=$&t_first
meas tran v_second find preamp_out at=$&t_second
let amplitude_mv = 1000 * abs(v_first - v_second) / 2
print amplitude_mv
.endc
.end
