* deadband switch and demodulator switch in series against the filter's input resistance

.param vdiff = 0

Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss ibn_pre ibn_osh ibn_flt iref_fe vcm_pre vcm_out bias
Xlosh ibn_osh ibn_osh vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmirror vdd vss iref_fe f1 f8 mirror
* force lines at the emitters' level
Vf1 f1 0 0.8
Vf8 f8 0 0.75

* Preamplifier core in phase 1 with R_b and the deadband switches closed. Its amplifier outputs are
* held by the sources below at the level that the channel carries at each temperature, so only
* the switches sit between them and the filter.
Vs1 s1 0 0.85
Vs8 s8 0 0.85
Ven1 en1 0 {vdd}
Ven1n en1_n 0 0
Ven2 en2 0 0
Ven2n en2_n 0 {vdd}
Veq eq 0 0
Veqn eq_n 0 {vdd}
Vrben rb_en 0 {vdd}
Vpasson pass_on 0 {vdd}
Vpassn pass_n 0 0
Xpre vdd vss s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibn_pre vcm_pre outp_pre outn_pre preamp_core
Vop xpre.outp 0 dc {vdd/4 - vdiff/2} ac 0.5 180
Von xpre.outn 0 dc {vdd/4 + vdiff/2} ac 0.5

* filter in phase 1, inputs crossed as in the channel, with current sensors at its inputs
Vph1 ph1 0 {vdd}
Vph2 ph2 0 0
Vsensep outn_pre inp 0
Vsensen outp_pre inn 0
Xdut vdd vss inp inn ph1 ph2 ibn_flt vcm_out outp outn filter
Clp outp 0 2p
Cln outn 0 2p

.control
save xpre.outp xpre.outn xdut.dp xdut.dn xdut.xp xdut.xn vsensep#branch vsensen#branch
let temps = vector(4)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let temps[3] = 125
let factors = vector(4)
let resistances = vector(4)
let k = 0
let tk = 0
let vin_k = 0
let source = 0
let path = 0
let across = 0
let current = 0
while k < 4
  let tk = temps[k]
  * the preamplifier's differential output that puts 8 (kT/q) ln 8 x 1.012 at the filter output
  let vin_k = 1.012 * 8 * 8.617333e-5 * (tk + 273.15) * ln(8) * 74.45e3 / 148.9e3
  alterparam vdiff = $&vin_k
  reset
  option temp = $&tk
  ac lin 1 1 1
  * differential small-signal values at 1 Hz: the source, the switches' far end and the
  * filter's virtual ground
  let source = real(v(xpre.outn) - v(xpre.outp))
  let path = real(v(xdut.dp) - v(xdut.dn))
  let across = real(v(xdut.xp) - v(xdut.xn))
  let current = real(i(vsensep) - i(vsensen))
  let factors[k] = (path - across) / (source - across)
  let resistances[k] = (source - path) / current
  let k = k + 1
end

if vecmin(factors) > 0.9 & vecmax(factors) < 1
  let f = factors[0]
  echo "switch_path_m40 = $&f"
  let f = factors[1]
  echo "switch_path_27 = $&f"
  let f = factors[2]
  echo "switch_path_85 = $&f"
  let f = factors[3]
  echo "switch_path_125 = $&f"
  let r = resistances[0]
  echo "switch_ron_ohm_m40 = $&r"
  let r = resistances[1]
  echo "switch_ron_ohm_27 = $&r"
  let r = resistances[2]
  echo "switch_ron_ohm_85 = $&r"
  let r = resistances[3]
  echo "switch_ron_ohm_125 = $&r"
else
  echo "a switch factor is out of range: $&factors"
end
.endc
.end
