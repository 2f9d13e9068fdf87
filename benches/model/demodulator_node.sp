Capacitance at the demodulator's input while the deadband switch is open, for the model

vdd vdd 0 {vdd}
ibias_pre ibias_pre 0 10u
ibias_filter ibias_filter 0 10u
vcm vcm_pre 0 {vdd/4}
vcmo vcms 0 {vdd/2}
rcm vcms vcm_out 100k
ve1 e1 0 0.9
ve8 e8 0 0.9
rs1 e1 s1 1k
rs8 e8 s8 1k
* phase 1, R_b closed for a DC point, deadband switch open
ven1 en1 0 {vdd}
ven1n en1_n 0 0
ven2 en2 0 0
ven2n en2_n 0 {vdd}
veq eq 0 0
veqn eq_n 0 {vdd}
vrben rb_en 0 {vdd}
vpasson pass_on 0 0
vpassn pass_n 0 {vdd}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
xpre vdd 0 s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibias_pre vcm_pre outp_pre outn_pre preamp_core
xfilter vdd 0 outn_pre outp_pre ph1 ph2 ibias_filter vcm_out outp outn filter
clp outp 0 2p
cln outn 0 2p
iinp 0 outp_pre dc 0 ac 1
iinn 0 outn_pre dc 0 ac -1

* The node's charge is split where it goes: C_a on the preamplifier's side of the demodulator
* (read with both demodulator phases off) and C_b behind it (the rest, read with phase 1 on).
.control
ac lin 1 10meg 10meg
let admittance = 2 / (v(outp_pre) - v(outn_pre))
let c_total = imag(admittance) / (2 * pi * 10e6)
set c_total = "$&c_total"
alter vph1 dc = 0
ac lin 1 10meg 10meg
let admittance = 2 / (v(outp_pre) - v(outn_pre))
let c_input_ff = 1e15 * imag(admittance) / (2 * pi * 10e6)
let c_middle_ff = 1e15 * $c_total - c_input_ff
echo "c_input_ff = $&c_input_ff"
echo "c_middle_ff = $&c_middle_ff"
.endc
.end
