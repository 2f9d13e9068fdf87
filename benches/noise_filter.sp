* filter: noise at its input from 10 Hz to 10 kHz, phase 1 held

Vdd vdd 0 {vdd}
Vss vss 0 0
Vph1 ph1 0 {vdd}
Vph2 ph2 0 0
Vcm vcms 0 {vdd/2}
Rcm vcms vcm_out 100k
Ibias ibias 0 10u

* preamplifier outputs behind the deadband switch's 75 Ohm
Vinp inps 0 dc {vdd/4} ac 0.5
Vinn inns 0 dc {vdd/4} ac 0.5 180
Rinp inps inp 75
Rinn inns inn 75

Xdut vdd vss inp inn ph1 ph2 ibias vcm_out outp outn filter
Clp outp 0 2p
Cln outn 0 2p

.control
let gain = 0
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))
* ngspice's own inoise_total is wrong for this deck, so the squared spectrum is integrated
noise v(outp, outn) vinp dec 50 10 10k
setplot noise1
let total = sqrt(integ(onoise_spectrum^2))
let last = length(total) - 1
let filter_noise_uv = 1e6 * total[last] / gain
echo "differential gain $&gain"
echo "filter_noise_uv = $&filter_noise_uv"
.endc
.end
