* Blocks of the channel and their fixture, for both mismatch decks
* The kit draws each device's mismatch from the seed in the order that ngspice reads the devices, so
* both decks take every device from here, in this order, and draw the same sample.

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
