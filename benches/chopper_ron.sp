preamp_core input chopper on-resistance over the emitter range
vdd vdd 0 {vdd}
ibias ibias 0 10u
vcm vcm_pre 0 0.45
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vbp bias_pulse 0 0
vhold hold 0 {vdd}
vpass pass 0 0
vs1 s1 0 0.8
vs8 s8 0 0.8
xdrv vdd 0 ph1 ph2 bias_pulse hold pass en1 en1_n en2 en2_n rb_en pass_on pass_n preamp_drivers
xdut vdd 0 s1 s8 en1 en1_n en2 en2_n rb_en pass_on pass_n ibias vcm_pre outp_pre outn_pre preamp_core
* the phase-1 switch from S1 to the positive Cin carries all the current of this source
vdelta s1 xdut.cinp 1m
.control
dc vs1 0.8 0.95 0.005
let ron = 1m / abs(i(vdelta))
let chopper_ron_max_ohm = vecmax(ron)
print chopper_ron_max_ohm
.endc
.end
