Preamplifier chopped gain, with or without the bias pulses, for the model

* The drivers get the logic's levels from sources with 0.5 ns edges, and pass has the one-shot's
* delay and width.
* Hold is short, and the run is long enough for the filter to settle after it.
.param tclk=476.19n
.param thalf={10*tclk}
.param thold={13*tclk}
.param level=54m
.param pulses=1
.param deadband=100n
.param pass_delay=3n
.csparam deadband_width={deadband}
.csparam chopped_level={level}
.csparam half_supply={vdd/2}
vsupply vdd 0 {vdd}
vhold hold 0 pwl(0 {vdd} {thold} {vdd} {thold+0.5n} 0)
vph1 ph1 0 pulse({vdd} 0 {thold+thalf} 0.5n 0.5n {thalf-0.5n} {2*thalf})
vph2 ph2 0 pulse({vdd} 0 {thold} 0.5n 0.5n {thalf-0.5n} {2*thalf})
vbias_pulse bias_pulse 0 pulse(0 {pulses*vdd} {thold} 0.5n 0.5n {tclk-0.5n} {thalf})
vpass pass 0 pulse({vdd} 0 {thold+pass_delay} 0.5n 0.5n {deadband-pass_delay-0.5n} {thalf})
ibias ibias 0 10u
vcm vcm_pre 0 {vdd/4}

* emitters a delta-VBE apart behind the sense lines
ve1 e1 0 0.9
ve8 e8 0 {0.9+level}
rs1 e1 s1 1k
rs8 e8 s8 1k
csense1 s1 0 1p
csense8 s8 0 1p

xdrv vdd 0 ph1 ph2 bias_pulse hold pass en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n preamp_drivers
xpre vdd 0 s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibias vcm_pre outp_pre outn_pre preamp_core

* the filter as the next stage, whose T networks draw a current that follows the chopping
ibias_filter ibias_filter 0 10u
vcm_out_source vcm_out_source 0 {vdd/2}
rcm vcm_out_source vcm_out 100k
xfilter vdd 0 outn_pre outp_pre ph1 ph2 ibias_filter vcm_out outp outn filter
clp outp 0 2p
cln outn 0 2p

.control
save v(xpre.outp) v(xpre.outn) v(outp_pre) v(outn_pre) i(ve8) i(ve1) v(pass)
save v(xfilter.dp) v(xfilter.dn) v(xfilter.yp) v(xfilter.yn)
* The 3 ns R_b pulse needs trtol 1. With it a 5 ns largest step reads the chopped gain within 7 ppm
* of a 1 ns step at tt.
option trtol = 1
* The filter's state moves the T network's current, so the run goes on until the filter has nearly
* settled. At 45 us the deadband's share read -0.0078 against -0.0065 at 88 us.
tran 5n 88u
let output = v(xpre.outp) - v(xpre.outn)
let passed = v(outp_pre) - v(outn_pre)
* The output averaged over each of the last seven pass windows, in ppm of 4 x level, because echo
* gives six digits. The filter's current sags the output through the window, so its end would
* read high.
let j = 1
let tj = 0
let topen = 0
let sample = 0
while j < 8
  let tj = 6.19047e-6 + (j + 9) * 4.7619e-6 - 1e-9
  let topen = tj - 4.7619e-6 + deadband_width + 2e-9
  meas tran sample avg output from=$&topen to=$&tj
  let deviation = 1e6 * (abs(sample) / (4 * chopped_level) - 1)
  set index = "$&j"
  echo "deviation_{$index} = $&deviation"
  let j = j + 1
end
meas tran ratio avg passed from=$&topen to=$&tj
let pass_factor = ratio / sample
echo "pass_factor = $&pass_factor"
* the current that the chopper draws from each emitter over the last chopping period
let t_stop = 6.19047e-6 + 16 * 4.7619e-6
let t_start = t_stop - 9.5238e-6
meas tran load8 avg i(ve8) from=$&t_start to=$&t_stop
meas tran load1 avg i(ve1) from=$&t_start to=$&t_stop
let load8_na = 1e9 * load8
let load1_na = 1e9 * load1
echo "load8_na = $&load8_na"
echo "load1_na = $&load1_na"
* what R1 carries in the deadbands against what it carries while passing, over the last period
let ahead = v(xfilter.dp) - v(xfilter.dn) - v(xfilter.yp) + v(xfilter.yn)
let passing = v(pass) gt half_supply
let ahead_passing = ahead * passing
let ahead_blanked = ahead * (1 - passing)
meas tran passing_part integ ahead_passing from=$&t_start to=$&t_stop
meas tran blanked_part integ ahead_blanked from=$&t_start to=$&t_stop
let blank_share = blanked_part / passing_part
echo "blank_share = $&blank_share"
.endc
.end
