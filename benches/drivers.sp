* preamp_drivers: the phases' equalizing gap and the bias pulse inside it, over temperature

.param tph = 4.7619u
.param edge = 0.5n
* hold ends on the phase edge at t0, then ph1 falls at t1 and rises again at t2
.param t0 = 0.5u
.param t1 = {t0 + tph}
.param t2 = {t1 + tph}
.csparam t1 = {t1}
.csparam t2 = {t2}
* pass only drives the deadband switch here: high in hold, low for 70 ns after each phase edge
.param pass_fall = 0.53n
.param pass_low = 70n

Vdd vdd 0 {vdd}

* logic levels with the 0.5 ns edges of the timing bridges
Vhold hold 0 pwl(0 {vdd} {t0} {vdd} {t0 + edge} 0)
Vph1 ph1 0 pwl(0 {vdd} {t1} {vdd} {t1 + edge} 0 {t2} 0 {t2 + edge} {vdd})
Vph2 ph2 0 pwl(0 {vdd} {t0} {vdd} {t0 + edge} 0 {t1} 0 {t1 + edge} {vdd} {t2} {vdd} {t2 + edge} 0)
Vbias_pulse bias_pulse 0 pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + 476n} {vdd} {t0 + 476n + edge} 0
+ {t1} 0 {t1 + edge} {vdd} {t1 + 476n} {vdd} {t1 + 476n + edge} 0
+ {t2} 0 {t2 + edge} {vdd} {t2 + 476n} {vdd} {t2 + 476n + edge} 0)
Vpass pass 0 pwl(0 {vdd} {t0} {vdd} {t0 + edge} 0 {t0 + pass_low} 0 {t0 + pass_low + edge} {vdd}
+ {t1 + pass_fall} {vdd} {t1 + pass_fall + edge} 0 {t1 + pass_low} 0 {t1 + pass_low + edge} {vdd}
+ {t2 + pass_fall} {vdd} {t2 + pass_fall + edge} 0 {t2 + pass_low} 0 {t2 + pass_low + edge} {vdd})

Xdut vdd 0 ph1 ph2 bias_pulse hold pass en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n preamp_drivers

* The core is the drivers' load: its chopper, R_b and deadband switch gates, with the emitters at
* 0.9 V behind their source resistance and the filter's input network on its outputs.
ibias ibias 0 10u
vcm vcm_pre 0 {vdd/4}
ve1 e1 0 0.9
ve8 e8 0 0.9
rs1 e1 s1 3.6k
rs8 e8 s8 1.3k
xcore vdd 0 s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibias vcm_pre outp_pre outn_pre preamp_core
* keep the sizes equal to cells/filter.sch
xmsp outp_pre vdd dp 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmsn outn_pre vdd dn 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xr1p dp yp 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=64.51 mult=1 m=1
xr1n dn yn 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=64.51 mult=1 m=1
xc3 yp yn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=15 m=15
xr4p yp fload 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=87.0 mult=1 m=1
xr4n yn fload 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=87.0 mult=1 m=1
vfload fload 0 {vdd/3}
.nodeset v(xcore.vgp)=0.45 v(xcore.vgn)=0.45 v(xcore.outp)=0.45 v(xcore.outn)=0.45 v(xcore.x1p)=0.55 v(xcore.x1n)=0.55

.control
save en1 en1_n en2 en2_n eq eq_n rb_en
* Loop variables are made before the first analysis, so that they stay in the constants' plot.
let temps = vector(4)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let temps[3] = 125
let gaps = vector(4)
let settles = vector(4)
let clears = vector(4)
let widths = vector(4)
let failures = 0
let k = 0
let m = 0
let tk = 0
let half = 0
let at_edge = 0
let old_off = 0
let eq_on = 0
let eq_off = 0
let new_on = 0
let gap_now = 0
let settle_now = 0
let clear_now = 0
let width_now = 0
while k < 4
  let tk = temps[k]
  reset
  option temp = $&tk
  * With the default trtol the edges fall between sparse time points and the gap reads up to
  * 0.3 ns off. A tighter truncation error comes within 0.05 ns of a run with a 0.2 ns largest
  * step, in a seventh of its time.
  option trtol = 1
  tran 0.05n 10.2u 0 2n
  let half = 0.5 * v(vdd)[0]
  let m = 1
  while m < 3
    let a = -1
    let b = -1
    let c = -1
    let d = -1
    let e = -1
    let f = -1
    let g = -1
    let h = -1
    let ps = -1
    let pe = -1
    * A switch is open once both of its gates have crossed, and starts to close when either has.
    * Half the supply is on the safe side for switches that carry 0.8 to 0.95 V.
    if m = 1
      let at_edge = t1
      meas tran a when v(en1)=$&half fall=1 td=$&at_edge
      meas tran b when v(en1_n)=$&half rise=1 td=$&at_edge
      meas tran g when v(en2)=$&half rise=1 td=$&at_edge
      meas tran h when v(en2_n)=$&half fall=1 td=$&at_edge
    else
      let at_edge = t2
      meas tran a when v(en2)=$&half fall=1 td=$&at_edge
      meas tran b when v(en2_n)=$&half rise=1 td=$&at_edge
      meas tran g when v(en1)=$&half rise=1 td=$&at_edge
      meas tran h when v(en1_n)=$&half fall=1 td=$&at_edge
    end
    meas tran c when v(eq)=$&half rise=1 td=$&at_edge
    meas tran d when v(eq_n)=$&half fall=1 td=$&at_edge
    meas tran e when v(eq)=$&half fall=1 td=$&at_edge
    meas tran f when v(eq_n)=$&half rise=1 td=$&at_edge
    meas tran ps when v(rb_en)=$&half rise=1 td=$&at_edge
    meas tran pe when v(rb_en)=$&half fall=1 td=$&at_edge
    if a < at_edge | b < at_edge | c < at_edge | d < at_edge | e < at_edge | f < at_edge | g < at_edge | h < at_edge | ps < at_edge | pe < ps
      let failures = failures + 1
    end
    let old_off = max(a, b)
    let eq_on = min(c, d)
    let eq_off = max(e, f)
    let new_on = min(g, h)
    echo "temp $&tk edge $&m: old phase open $&old_off, short $&eq_on to $&eq_off, pulse $&ps to $&pe, new phase $&new_on"
    let gap_now = 1e9 * min(eq_on - old_off, new_on - eq_off)
    let settle_now = 1e9 * (ps - eq_on)
    let clear_now = 1e9 * (eq_off - pe)
    let width_now = 1e9 * (pe - ps)
    if m = 1 | gap_now < gaps[k]
      let gaps[k] = gap_now
    end
    if m = 1 | settle_now < settles[k]
      let settles[k] = settle_now
    end
    if m = 1 | clear_now < clears[k]
      let clears[k] = clear_now
    end
    if m = 1 | width_now > widths[k]
      let widths[k] = width_now
    end
    let m = m + 1
  end
  let k = k + 1
end
if failures = 0
  let gap_ns = vecmin(gaps)
  let pulse_settle_ns = vecmin(settles)
  let pulse_clear_ns = vecmin(clears)
  let tp_max_ns = vecmax(widths)
  let tp_min_ns = vecmin(widths)
  echo "gap_ns = $&gap_ns"
  echo "pulse_settle_ns = $&pulse_settle_ns"
  echo "pulse_clear_ns = $&pulse_clear_ns"
  echo "tp_min_ns = $&tp_min_ns"
  echo "tp_max_ns = $&tp_max_ns"
else
  echo "measure failures: $&failures"
end
.endc
.end
