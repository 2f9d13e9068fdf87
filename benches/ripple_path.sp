Supply path to the filter's input resistors in one static phase, for the ripple model

* The whole signal path runs from the rippled VDD in the phase that phase selects (1 or 2). Every
* level that the drivers hold high is copied from their supply, because the real drivers' high
* outputs carry the ripple too. The preamplifier's DC feedback is 1 GH, open above 100 Hz, as in the
* loop bench. part puts the ripple on every block (0) or on one group alone: the bias block and the
* mirror (1), the preamplifier core (2), the drivers' levels (3) or the filter (4).
.param phase=1
.param part=0
.param on1={phase == 1 ? 1 : 0}
.param on2={phase == 2 ? 1 : 0}
.option rshunt=1e12
.options abstol=1e-10 itl1=1000

vdd vdd 0 dc {vdd}
vfrontend vdd_frontend vdd dc 0 ac {part == 0 || part == 1 ? 1 : 0}
vcore vdd_core vdd dc 0 ac {part == 0 || part == 2 ? 1 : 0}
vdrivers vdd_drivers vdd dc 0 ac {part == 0 || part == 3 ? 1 : 0}
vfilter vdd_filter vdd dc 0 ac {part == 0 || part == 4 ? 1 : 0}
xbias vdd_frontend 0 ibn_pre ibn_osh ibn_flt iref_fe vcm_pre vcm_out bias
xmirror vdd_frontend 0 iref_fe f1 f8 mirror
xsensor e1 e8 0 pnp_pair
xload_oneshot ibn_osh ibn_osh vdd_frontend vdd_frontend sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* force and sense wiring as in the whole-channel fixture, with a test source in one sense line
rforce1 f1 e1 50
cforce1 f1 0 1p
rforce8 f8 e8 50
cforce8 f8 0 1p
rsense1 e1 s1 100
csense1 s1 0 1p
vtest e8 e8_test dc 0 ac 0
rsense8 e8_test s8 100
csense8 s8 0 1p

* the drivers' static levels
een1 en1 0 vdd_drivers 0 {on1}
een1n en1_n 0 vdd_drivers 0 {on2}
een2 en2 0 vdd_drivers 0 {on2}
een2n en2_n 0 vdd_drivers 0 {on1}
veq eq 0 0
eeqn eq_n 0 vdd_drivers 0 1
vrben rb_en 0 0
epasson pass_on 0 vdd_drivers 0 1
vpassn pass_n 0 0
eph1 ph1 0 vdd_drivers 0 {on1}
eph2 ph2 0 vdd_drivers 0 {on2}

xpre vdd_core 0 s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibn_pre vcm_pre outp_pre outn_pre preamp_core
xfilter vdd_filter 0 outn_pre outp_pre ph1 ph2 ibn_flt vcm_out outp outn filter
cloadp outp 0 2p
cloadn outn 0 2p

lbp xpre.vgp lbp_end 1e9
vlbp lbp_end xpre.outn 0
lbn xpre.vgn lbn_end 1e9
vlbn lbn_end xpre.outp 0
.nodeset v(xpre.vgp)=0.45 v(xpre.vgn)=0.45 v(xpre.outp)=0.45 v(xpre.outn)=0.45 v(xpre.x1p)=0.55 v(xpre.x1n)=0.55
+ v(outp_pre)=0.45 v(outn_pre)=0.45

.control
op
let vr1 = (v(xfilter.dp) - v(xfilter.yp)) - (v(xfilter.dn) - v(xfilter.yn))
let dvbe = v(s8) - v(s1)
print vr1 v(outp) v(outn) v(outp_pre) v(outn_pre)
print dvbe
set dvbe = "$&dvbe"

* lines at multiples of the clock, 2.1 to 84 MHz
ac lin 40 2.1meg 84meg
let r1_path = (v(xfilter.dp) - v(xfilter.yp)) - (v(xfilter.dn) - v(xfilter.yn))
let sense_path = v(s8) - v(s1)
let preamp_path = v(outp_pre) - v(outn_pre)
wrdata ripple_path.txt r1_path sense_path preamp_path

* the filter's gain from its input resistors, with a slow test signal in a sense line
alter @vfrontend[acmag] = 0
alter @vcore[acmag] = 0
alter @vdrivers[acmag] = 0
alter @vfilter[acmag] = 0
alter @vtest[acmag] = 1
ac lin 1 100 100
let r1_low = (v(xfilter.dp) - v(xfilter.yp)) - (v(xfilter.dn) - v(xfilter.yn))
let filter_gain = real((v(outp) - v(outn)) / r1_low)
let sense_gain = real((v(outp) - v(outn)) / (v(s8) - v(s1)))
let output = sense_gain * $dvbe
* the part of the input resistance ahead of the T's middle, which the deadband blanks
let share = real(r1_low / ((v(xfilter.dp) - v(xfilter.xp)) - (v(xfilter.dn) - v(xfilter.xn))))
print filter_gain sense_gain output share
.endc
.end
