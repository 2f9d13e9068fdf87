Filter for the model: static gain in each phase, its input network's split, response and noise

.param level=0.22
vdd vdd 0 {vdd}
ibias ibias 0 10u
vcm vcms 0 {vdd/2}
rcm vcms vcm_out 100k
.param phase1=1
vph1 ph1 0 {phase1*vdd}
vph2 ph2 0 {(1-phase1)*vdd}
* the preamplifier's outputs a chopped level apart
vinp inp 0 dc {vdd/4 + level/2} ac 0.5
vinn inn 0 dc {vdd/4 - level/2} ac -0.5
xdut vdd 0 inp inn ph1 ph2 ibias vcm_out outp outn filter
clp outp 0 2p
cln outn 0 2p

.control
op
let gain_ph1 = (v(outp) - v(outn)) / (v(inp) - v(inn))
* the part of the input resistance ahead of the T network's capacitor
let share = (v(inp) - v(inn) - v(xdut.yp) + v(xdut.yn)) / (v(inp) - v(inn) - v(xdut.xp) + v(xdut.xn))
echo "gain_ph1 = $&gain_ph1"
echo "share = $&share"
* one side of the input path, from the input to the virtual node behind R4
let r_input_ohm = (v(inp) - v(inn) - v(xdut.xp) + v(xdut.xn)) / abs(i(vinp) - i(vinn))
echo "r_input_ohm = $&r_input_ohm"
ac dec 20 1 100meg
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata filter_response.txt response
noise v(outp, outn) vinp dec 10 0.1 1g
setplot previous
wrdata filter_noise.txt onoise_spectrum
setplot const
alterparam phase1 = 0
reset
op
let gain_ph2 = (v(outp) - v(outn)) / (v(inp) - v(inn))
echo "gain_ph2 = $&gain_ph2"
.endc
.end
