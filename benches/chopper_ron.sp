preamp_core input chopper on-resistance over the emitter range
vdd vdd 0 {vdd}
ibias ibias 0 10u
vcm vcm_pre 0 0.45
* switch states as the drivers hold them
ven1 en1 0 {vdd}
ven1n en1_n 0 0
ven2 en2 0 0
ven2n en2_n 0 {vdd}
veq eq 0 0
veqn eq_n 0 {vdd}
vrben rb_en 0 {vdd}
vpasson pass_on 0 0
vpassn pass_n 0 {vdd}
vs1 s1 0 0.8
vs8 s8 0 0.8
xdut vdd 0 s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibias vcm_pre outp_pre outn_pre preamp_core
* the phase-1 switch from S1 to the positive Cin carries all the current of this source
vdelta s1 xdut.cinp 1m
.control
dc vs1 0.8 0.95 0.005
let ron = 1m / abs(i(vdelta))
let chopper_ron_max_ohm = vecmax(ron)
print chopper_ron_max_ohm
.endc
.end
