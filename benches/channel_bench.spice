* Whole-channel fixture: the supply ramps from 0 V, the converter clock runs from the start, the reset
* is released as soon as the supply is final, and the PNP pair sits at the far end of its force and
* sense lines. A deck may set ripple, rsense, step_size and step_time again after including this file.

.param tclk=476.19n
.param ripple=0
.param ripple_phase=0
.param ripple_duty=0
.param rsense=100
.param step_size=0
.param step_time=1

vsupply vdd_source 0 pwl(0 0 1u {vdd})
* The converter's ripple is locked to CLK and leads it by ripple_phase degrees. With ripple_duty at 0
* it is a sine of amplitude ripple, otherwise a square of 2 ripple peak to peak with that duty and
* 1 ns edges, whose mean is zero so that the supply's DC stays where the regulator holds it.
* The expressions stay in the source lines, because a deck sets these parameters again after this
* file and a derived .param would keep the first values.
vripple vdd_sine vdd_source sin(0 {ripple_duty > 0 ? 0 : ripple} {1/tclk} 20n 0 {ripple_phase})
vsquare vdd_rippled vdd_sine pulse({-2 * ripple * ripple_duty} {ripple_duty > 0 ? 2 * ripple * (1 - ripple_duty) : 0}
+ {19.5n + tclk * (1 - ripple_phase / 360 - floor(1 - ripple_phase / 360))} 1n 1n
+ {max(ripple_duty, 0.01) * tclk - 1n} {tclk})
rsupply vdd_rippled vdd 1
vclock clk_source 0 pulse(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
rclock clk_source clk 100
vreset reset_source 0 pwl(0 0 1u 0 1.002u {vdd})
rreset reset_source rst_n 1k

xchannel vdd 0 clk rst_n outp outn f1 f8 s1 s8 isoblank

* force and sense wiring to the hot spot
rforce1 f1 e1 50
cforce1 f1 0 1p
rforce8 f8 e8 50
cforce8 f8 0 1p
rsense1 e1 s1 {rsense}
csense1 s1 0 1p
vstep e8 e8_sense pwl(0 0 {step_time} 0 {step_time+10n} {-step_size})
rsense8 e8_sense s8 {rsense}
csense8 s8 0 1p
xsensor e1 e8 0 pnp_pair

* next stage, a sampling converter's input
cloadp outp 0 2p
cloadn outn 0 2p
