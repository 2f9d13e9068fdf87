Static gain of the filter and its demodulator, blocks of the channel under mismatch
* The blocks are those of benches/mismatch.sp, from the same file, so the filter is the same sample.
* Sources hold the preamplifier's outputs at the levels that the chopped run read, ahead of the
* deadband switch. Hold closes R_b and turns the deadband switch on, so every node has a DC path.

.param first=0.2
.param second=-0.2
.param common=0.45
.csparam supply={vdd}
.csparam outp_second={common + second/2}
.csparam outn_second={common - second/2}
.csparam both={common}
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhold hold 0 {vdd}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vbias_pulse bias_pulse 0 0

.include benches/mismatch_blocks.spice

voutp xpre.outp 0 {common + first/2}
voutn xpre.outn 0 {common - first/2}

.control
let filter_r2_ohm = @r.xfilter.xr2p.x0.rbody[resistance]
print filter_r2_ohm
op
let filter_first_mv = 1000 * (v(outp) - v(outn))
print filter_first_mv
alter vph1 dc = 0
alter vph2 dc = $&supply
alter voutp dc = $&outp_second
alter voutn dc = $&outn_second
op
let filter_second_mv = 1000 * (v(outp) - v(outn))
print filter_second_mv
* both inputs at the common mode: the filter amplifier's own offset at the output
alter voutp dc = $&both
alter voutn dc = $&both
op
let filter_zero_mv = 1000 * (v(outp) - v(outn))
print filter_zero_mv
.endc
.end
