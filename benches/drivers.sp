* preamp_drivers: break-before-make and the bias pulse in the deadband, over temperature

.param tph = 4.7619u
.param edge = 0.5n
* hold ends on the phase edge at t0, then ph1 falls at t1 and rises again at t2
.param t0 = 0.5u
.param t1 = {t0 + tph}
.param t2 = {t1 + tph}
.csparam t1 = {t1}
.csparam t2 = {t2}
* pass as the one-shot drives it: it falls 0.53 ns after each phase edge (the oneshot bench's
* fall_delay_ns at tt) and rises t_d later. 70 ns is below the shortest t_d that the oneshot bench
* gives at any locked or crossed corner (73.6 ns, ss with low passives, -40 C).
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
Vpass pass 0 pwl(0 0 {t0 + pass_low} 0 {t0 + pass_low + edge} {vdd}
+ {t1 + pass_fall} {vdd} {t1 + pass_fall + edge} 0 {t1 + pass_low} 0 {t1 + pass_low + edge} {vdd}
+ {t2 + pass_fall} {vdd} {t2 + pass_fall + edge} 0 {t2 + pass_low} 0 {t2 + pass_low + edge} {vdd})

Xdut vdd 0 ph1 ph2 bias_pulse hold pass en1 en1_n en2 en2_n rb_en pass_on pass_n preamp_drivers

* The core is the drivers' load: its chopper, R_b and deadband switch gates, with the emitters at
* 0.9 V behind their source resistance and the filter's input network on its outputs.
ibias ibias 0 10u
vcm vcm_pre 0 {vdd/4}
ve1 e1 0 0.9
ve8 e8 0 0.9
rs1 e1 s1 3.6k
rs8 e8 s8 1.3k
xcore vdd 0 s1 s8 en1 en1_n en2 en2_n rb_en pass_on pass_n ibias vcm_pre outp_pre outn_pre preamp_core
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
save en1 en1_n en2 en2_n rb_en pass_on pass_n
* Loop variables are made before the first analysis, so that they stay in the constants' plot.
let temps = vector(4)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let temps[3] = 125
let gap12 = vector(4)
let gap21 = vector(4)
let widths = vector(4)
let leads = vector(4)
let clears = vector(4)
let failures = 0
let k = 0
let m = 0
let tk = 0
let half = 0
let at_edge = 0
let db_open = 0
let db_close = 0
let width_now = 0
let lead_now = 0
let clear_now = 0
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
  let widths[k] = 0
  let leads[k] = 1
  let clears[k] = 1

  * break-before-make in both directions
  let a1 = -1
  let b1 = -1
  let c1 = -1
  let d1 = -1
  let a2 = -1
  let b2 = -1
  let c2 = -1
  let d2 = -1
  meas tran a1 when v(en1)=$&half fall=1 td=$&t1
  meas tran b1 when v(en1_n)=$&half rise=1 td=$&t1
  meas tran c1 when v(en2)=$&half rise=1 td=$&t1
  meas tran d1 when v(en2_n)=$&half fall=1 td=$&t1
  meas tran a2 when v(en2)=$&half fall=1 td=$&t2
  meas tran b2 when v(en2_n)=$&half rise=1 td=$&t2
  meas tran c2 when v(en1)=$&half rise=1 td=$&t2
  meas tran d2 when v(en1_n)=$&half fall=1 td=$&t2
  echo "temp $&tk phase 1 to 2: en1 falls $&a1 en1_n rises $&b1 en2 rises $&c1 en2_n falls $&d1"
  echo "temp $&tk phase 2 to 1: en2 falls $&a2 en2_n rises $&b2 en1 rises $&c2 en1_n falls $&d2"
  if a1 < t1 | b1 < t1 | c1 < t1 | d1 < t1 | a2 < t2 | b2 < t2 | c2 < t2 | d2 < t2
    let failures = failures + 1
  end
  * A switch is open once both of its gates have crossed, and starts to close when either has.
  * Half the supply is on the safe side for switches that carry 0.8 to 0.95 V.
  let gap12[k] = 1e9 * (min(c1, d1) - max(a1, b1))
  let gap21[k] = 1e9 * (min(c2, d2) - max(a2, b2))

  * bias pulse against the deadband switch after each phase edge
  let m = 1
  while m < 3
    if m = 1
      let at_edge = t1
    else
      let at_edge = t2
    end
    let pulse_start = -1
    let pulse_end = -1
    let on_falls = -1
    let n_rises = -1
    let on_rises = -1
    let n_falls = -1
    meas tran pulse_start when v(rb_en)=$&half rise=1 td=$&at_edge
    meas tran pulse_end when v(rb_en)=$&half fall=1 td=$&at_edge
    meas tran on_falls when v(pass_on)=$&half fall=1 td=$&at_edge
    meas tran n_rises when v(pass_n)=$&half rise=1 td=$&at_edge
    meas tran on_rises when v(pass_on)=$&half rise=1 td=$&at_edge
    meas tran n_falls when v(pass_n)=$&half fall=1 td=$&at_edge
    if pulse_start < at_edge | pulse_end < pulse_start | on_falls < at_edge | n_rises < at_edge | on_rises < on_falls | n_falls < n_rises
      let failures = failures + 1
    end
    let db_open = max(on_falls, n_rises)
    let db_close = min(on_rises, n_falls)
    echo "temp $&tk edge $&m: pulse $&pulse_start to $&pulse_end, deadband switch open at $&db_open, closing at $&db_close"
    let width_now = 1e9 * (pulse_end - pulse_start)
    let lead_now = 1e9 * (pulse_start - db_open)
    let clear_now = 1e9 * (db_close - pulse_end)
    if m = 1 | width_now > widths[k]
      let widths[k] = width_now
    end
    if m = 1 | lead_now < leads[k]
      let leads[k] = lead_now
    end
    if m = 1 | clear_now < clears[k]
      let clears[k] = clear_now
    end
    let m = m + 1
  end
  let k = k + 1
end

if failures = 0
  let gap = vector(2)
  let gap[0] = vecmin(gap12)
  let gap[1] = vecmin(gap21)
  let gap_ns = vecmin(gap)
  let pulse_lead_ns = vecmin(leads)
  let pulse_clear_ns = vecmin(clears)
  let tp_max_ns = vecmax(widths)
  let tp_min_ns = vecmin(widths)
  let k = 0
  while k < 4
    let tk = temps[k]
    let g = gap12[k]
    let h = gap21[k]
    let w = widths[k]
    let l = leads[k]
    let c = clears[k]
    if tk < 0
      let tag = -tk
      echo "gap_12_ns_m$&tag = $&g"
      echo "gap_21_ns_m$&tag = $&h"
      echo "tp_ns_m$&tag = $&w"
      echo "pulse_lead_ns_m$&tag = $&l"
      echo "pulse_clear_ns_m$&tag = $&c"
    else
      echo "gap_12_ns_$&tk = $&g"
      echo "gap_21_ns_$&tk = $&h"
      echo "tp_ns_$&tk = $&w"
      echo "pulse_lead_ns_$&tk = $&l"
      echo "pulse_clear_ns_$&tk = $&c"
    end
    let k = k + 1
  end
  echo "gap_ns = $&gap_ns"
  echo "tp_min_ns = $&tp_min_ns"
  echo "tp_max_ns = $&tp_max_ns"
  echo "pulse_lead_ns = $&pulse_lead_ns"
  echo "pulse_clear_ns = $&pulse_clear_ns"
else
  echo "measure failures: $&failures"
end
.endc
.end
