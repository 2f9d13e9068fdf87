* Isoblank top level

.include spice/timing_bridge.spice

.subckt isoblank VDD VSS CLK RST_N OUTP OUTN F1 F8 S1 S8
xbias VDD VSS ibn_pre ibn_osh ibn_flt iref_fe vcm_pre vcm_out bias
xmirror VDD VSS iref_fe F1 F8 mirror
xdrivers VDD VSS ph1 ph2 bias_pulse hold pass en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n preamp_drivers
xpre VDD VSS S1 S8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibn_pre vcm_pre outp_pre outn_pre preamp_core
xoneshot VDD VSS ph1 ph2 hold ibn_osh pass oneshot
* the filter takes the preamplifier outputs crossed, so that OUTP - OUTN rises with temperature
xfilter VDD VSS outn_pre outp_pre ph1 ph2 ibn_flt vcm_out OUTP OUTN filter
xtiming VDD VSS CLK RST_N ph1 ph2 bias_pulse hold timing_buffered
.ends isoblank
