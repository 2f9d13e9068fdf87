Preamplifier chopped gain over temperature, with and without the bias pulses

* The drivers get the logic's levels from sources with 0.5 ns edges, pass from a 100 ns deadband.
* Hold is short, because only the preamplifier must settle here.
.param tclk=476.19n
.param thalf={10*tclk}
.param thold={13*tclk}
.param level=54m
.param pulses=1
vsupply vdd 0 {vdd}
vhold hold 0 pwl(0 {vdd} {thold} {vdd} {thold+0.5n} 0)
vph1 ph1 0 pulse({vdd} 0 {thold+thalf} 0.5n 0.5n {thalf-0.5n} {2*thalf})
vph2 ph2 0 pulse({vdd} 0 {thold} 0.5n 0.5n {thalf-0.5n} {2*thalf})
vbias_pulse bias_pulse 0 pulse(0 {pulses*vdd} {thold} 0.5n 0.5n {tclk-0.5n} {thalf})
* pass is high in hold and low for a 100 ns deadband after each edge
vpass pass 0 pulse({vdd} 0 {thold} 0.5n 0.5n 100n {thalf})
ibias ibias 0 10u
vcm vcm_pre 0 {vdd/4}

* emitters a chopped level apart, through the sense lines and the emitters' own resistance
ve1 e1 0 0.9
ve8 e8 0 {0.9+level}
rs1 e1 s1 1k
rs8 e8 s8 1k
csense1 s1 0 1p
csense8 s8 0 1p

xdrv vdd 0 ph1 ph2 bias_pulse hold pass en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n preamp_drivers
xpre vdd 0 s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibias vcm_pre outp_pre outn_pre preamp_core

* the filter's input network as the next stage (keep equal to cells/filter.sch)
xmsp outp_pre vdd dp 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmsn outn_pre vdd dn 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xr1p dp yp 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=64.51 mult=1 m=1
xr1n dn yn 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=64.51 mult=1 m=1
xc3 yp yn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=15 m=15
xr4p yp fload 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=87.0 mult=1 m=1
xr4n yn fload 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=87.0 mult=1 m=1
vfload fload 0 {vdd/3}

.control
* the loop's vectors live in the const plot, which every analysis can read
let temps = vector(4)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let temps[3] = 125
let k = 0
let tk = 0
let lk = 0
let j = 0
let tj = 0
let pk = 0
let sample = 0
let deviation = 0
* Each temperature twice: with the bias pulses, and without them, when nothing restores the
* outputs' DC level and the gain lacks the pulses' factor
while k < 8
  let tk = temps[floor(k / 2)]
  let lk = 1.012 * 8.617333e-5 * (tk + 273.15) * ln(8)
  let pk = 1 - k + 2 * floor(k / 2)
  alterparam level = $&lk
  alterparam pulses = $&pk
  reset
  option temp = $&tk
  save v(xpre.outp) v(xpre.outn)
  * A 1 ns step with the default truncation error integrates the 3 ns R_b pulse badly enough to
  * move the gain by 0.01% at 27 C. trtol = 1 agrees with a 0.25 ns step within 3 ppm.
  option trtol = 1
  tran 1n 45u
  let output = v(xpre.outp) - v(xpre.outn)
  set tag = "$&k"
* The differential output 2 ns before each phase edge, as its deviation from 4 x level in ppm,
* because echo gives six digits
  let j = 1
  while j < 8
    let tj = 6.19047e-6 + j * 4.7619e-6 - 2e-9
    meas tran sample find output at=$&tj
    let deviation = 1e6 * (abs(sample) / (4 * lk) - 1)
    set index = "$&j"
    echo "deviation_{$tag}_{$index} = $&deviation"
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
