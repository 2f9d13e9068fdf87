preamp_core differential and common-mode loops in the normal, gap, equalize and hold states

* One fixture per state and excitation, all in one AC run. The differential loop gain is
* the OTA's gain from its inputs (current injected there) times the feedback network's
* return from its outputs (current injected there). The common-mode loop gain is G/(1-G),
* where G is the closed-loop response of the output common mode to vcm_pre.
.option rshunt=1e12
* The bias block is not a cell of the core's own configuration, so its schematic comes in here.
* Where it is a cell, signoff drops this copy and supplies its own.
.include build/cells/bias.spice
.subckt loopfix vdd p1=0 p2=0 hd=0 ps=0 q=0 ig=0 io=0 ic=0 level=0
* Each fixture has its own bias block, as the channel has, because the block's current law moves
* every gm over temperature and a fixed 10 uA gave a better fit than the real current. Its other
* outputs go into diodes like those of their real loads.
xbias vdd 0 ibias ibn_osh ibn_flt iref_fe vcm_bias vcm_out bias
xlosh ibn_osh ibn_osh vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlflt ibn_flt ibn_flt vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlfe iref_fe iref_fe vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vcm vcm_pre vcm_bias dc 0 ac {ic}
* emitters at 0.9 V; source resistance is the emitter's re plus 1 kOhm of wiring
ve1 e1 0 0.9
ve8 e8 0 0.9
rs1 e1 s1 3.6k
rs8 e8 s8 1.3k
* switch states as the drivers hold them
ven1 en1 0 {p1*vdd}
ven1n en1_n 0 {(1-p1)*vdd}
ven2 en2 0 {p2*vdd}
ven2n en2_n 0 {(1-p2)*vdd}
veq eq 0 {q*vdd}
veqn eq_n 0 {(1-q)*vdd}
vrben rb_en 0 {hd*vdd}
vpasson pass_on 0 {ps*vdd}
vpassn pass_n 0 {(1-ps)*vdd}
xdut vdd 0 s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibias vcm_pre outp_pre outn_pre preamp_core
* the filter's input network as its next stage: demodulator switch, R1, C3 and R4 to the filter's
* virtual ground at VDD/3 (keep the sizes equal to cells/filter.sch)
xmsp outp_pre vdd dp 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmsn outn_pre vdd dn 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xr1p dp yp 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=64.51 mult=1 m=1
xr1n dn yn 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=64.51 mult=1 m=1
xc3 yp yn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=15 m=15
xr4p yp fload 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=87.0 mult=1 m=1
xr4n yn fload 0 sky130_fd_pr__res_high_po_0p69 W=0.69 L=87.0 mult=1 m=1
vfload fload 0 {vdd/3}
* DC paths that keep the hold-state operating point in every state, open above 100 Hz
* with the outputs level apart, as at the end of a half period
lbp xdut.vgp lbp_end 1e9
vlbp lbp_end xdut.outn {level/2}
lbn xdut.vgn lbn_end 1e9
vlbn lbn_end xdut.outp {-level/2}
ltp xdut.cinp e1 1e9
ltn xdut.cinn e1 1e9
igp 0 xdut.vgp dc 0 ac {ig}
ign 0 xdut.vgn dc 0 ac {-ig}
iop 0 xdut.outp dc 0 ac {io}
ion 0 xdut.outn dc 0 ac {-io}
* The hold point: without it the solver can land on the state with both pair sides cut off. The
* load's nodes are set too, because at ff and -40 C the nine fixtures together found no operating
* point from the demodulator switch's far side at 0 V, although each fixture alone did.
.nodeset v(xdut.vgp)=0.45 v(xdut.vgn)=0.45 v(xdut.outp)=0.45 v(xdut.outn)=0.45 v(xdut.x1p)=0.55 v(xdut.x1n)=0.55
+ v(outp_pre)=0.45 v(outn_pre)=0.45 v(dp)=0.45 v(dn)=0.45
.ends

vdd vdd 0 {vdd}
* With the extracted core in the nine fixtures, Newton needs several hundred steps to reach even
* 100 pA. At the defaults (100 steps, 1 pA) ngspice falls back to a transient op that never ends.
.options abstol=1e-10 itl1=1000
* normal: one phase on, R_b open, deadband switch on, outputs level apart in the loop below
.param level=0
xng vdd loopfix p1=1 ps=1 ig=1 level={level}
xno vdd loopfix p1=1 ps=1 io=1 level={level}
xnc vdd loopfix p1=1 ps=1 ic=1
* gap: both phases off, deadband switch off
xgg vdd loopfix ig=1
xgo vdd loopfix io=1
xgc vdd loopfix ic=1
* hold: both phases on, R_b closed, deadband switch on to the filter
xhg vdd loopfix p1=1 p2=1 hd=1 ps=1 ig=1
xho vdd loopfix p1=1 p2=1 hd=1 ps=1 io=1
xhc vdd loopfix p1=1 p2=1 hd=1 ps=1 ic=1
* equalize: both phases off, input plates shorted, deadband switch off
xeg vdd loopfix q=1 ig=1
xeo vdd loopfix q=1 io=1
xec vdd loopfix q=1 ic=1

.control
* the gain-factor loop's vectors live in the const plot, which every analysis can read
let temps = vector(4)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let temps[3] = 125
let factors = vector(4)
let k = 0
let tk = 0
let lk = 0
let apart = 0
save xng.xdut.vgp xng.xdut.vgn xng.xdut.outp xng.xdut.outn xno.xdut.vgp xno.xdut.vgn xno.xdut.outp xno.xdut.outn xnc.xdut.outp xnc.xdut.outn
save xgg.xdut.vgp xgg.xdut.vgn xgg.xdut.outp xgg.xdut.outn xgo.xdut.vgp xgo.xdut.vgn xgo.xdut.outp xgo.xdut.outn xgc.xdut.outp xgc.xdut.outn
save xhg.xdut.vgp xhg.xdut.vgn xhg.xdut.outp xhg.xdut.outn xho.xdut.vgp xho.xdut.vgn xho.xdut.outp xho.xdut.outn xhc.xdut.outp xhc.xdut.outn
save xeg.xdut.vgp xeg.xdut.vgn xeg.xdut.outp xeg.xdut.outn xeo.xdut.vgp xeo.xdut.vgn xeo.xdut.outp xeo.xdut.outn xec.xdut.outp xec.xdut.outn
save xnc.vcm_pre xgc.vcm_pre xhc.vcm_pre xec.vcm_pre
ac dec 50 100 10g
let fwd_n = (v(xng.xdut.outp) - v(xng.xdut.outn)) / (v(xng.xdut.vgp) - v(xng.xdut.vgn))
let fwd_g = (v(xgg.xdut.outp) - v(xgg.xdut.outn)) / (v(xgg.xdut.vgp) - v(xgg.xdut.vgn))
let fwd_h = (v(xhg.xdut.outp) - v(xhg.xdut.outn)) / (v(xhg.xdut.vgp) - v(xhg.xdut.vgn))
let fwd_e = (v(xeg.xdut.outp) - v(xeg.xdut.outn)) / (v(xeg.xdut.vgp) - v(xeg.xdut.vgn))
let t_n = -fwd_n * (v(xno.xdut.vgp) - v(xno.xdut.vgn)) / (v(xno.xdut.outp) - v(xno.xdut.outn))
let t_g = -fwd_g * (v(xgo.xdut.vgp) - v(xgo.xdut.vgn)) / (v(xgo.xdut.outp) - v(xgo.xdut.outn))
let t_h = -fwd_h * (v(xho.xdut.vgp) - v(xho.xdut.vgn)) / (v(xho.xdut.outp) - v(xho.xdut.outn))
let t_e = -fwd_e * (v(xeo.xdut.vgp) - v(xeo.xdut.vgn)) / (v(xeo.xdut.outp) - v(xeo.xdut.outn))
let g_n = (v(xnc.xdut.outp) + v(xnc.xdut.outn)) / 2 / v(xnc.vcm_pre)
let g_g = (v(xgc.xdut.outp) + v(xgc.xdut.outn)) / 2 / v(xgc.vcm_pre)
let g_h = (v(xhc.xdut.outp) + v(xhc.xdut.outn)) / 2 / v(xhc.vcm_pre)
let g_e = (v(xec.xdut.outp) + v(xec.xdut.outn)) / 2 / v(xec.vcm_pre)
let c_n = g_n / (1 - g_n)
let c_g = g_g / (1 - g_g)
let c_h = g_h / (1 - g_h)
let c_e = g_e / (1 - g_e)
let tdb_n = db(t_n)
let tdb_g = db(t_g)
let tdb_h = db(t_h)
let tdb_e = db(t_e)
let cdb_n = db(c_n)
let cdb_g = db(c_g)
let cdb_h = db(c_h)
let cdb_e = db(c_e)
let tph_n = 180 / pi * cph(t_n)
let tph_g = 180 / pi * cph(t_g)
let tph_h = 180 / pi * cph(t_h)
let tph_e = 180 / pi * cph(t_e)
let cph_n = 180 / pi * cph(c_n)
let cph_g = 180 / pi * cph(c_g)
let cph_h = 180 / pi * cph(c_h)
let cph_e = 180 / pi * cph(c_e)
let fwd_db = db(fwd_n)
let a0 = fwd_db[0]
meas ac fu_n when tdb_n = 0 fall = 1
meas ac fu_g when tdb_g = 0 fall = 1
meas ac fu_h when tdb_h = 0 fall = 1
meas ac fu_e when tdb_e = 0 fall = 1
meas ac cfu_n when cdb_n = 0 fall = 1
meas ac cfu_g when cdb_g = 0 fall = 1
meas ac cfu_h when cdb_h = 0 fall = 1
meas ac cfu_e when cdb_e = 0 fall = 1
meas ac ph_n find tph_n at = fu_n
meas ac ph_g find tph_g at = fu_g
meas ac ph_h find tph_h at = fu_h
meas ac ph_e find tph_e at = fu_e
meas ac cph_un find cph_n at = cfu_n
meas ac cph_ug find cph_g at = cfu_g
meas ac cph_uh find cph_h at = cfu_h
meas ac cph_ue find cph_e at = cfu_e
let pm_normal_deg = 180 + ph_n - 360 * floor((ph_n + 180) / 360)
let pm_gap_deg = 180 + ph_g - 360 * floor((ph_g + 180) / 360)
let pm_hold_deg = 180 + ph_h - 360 * floor((ph_h + 180) / 360)
let pm_equalize_deg = 180 + ph_e - 360 * floor((ph_e + 180) / 360)
let cm_pm_normal_deg = 180 + cph_un - 360 * floor((cph_un + 180) / 360)
let cm_pm_gap_deg = 180 + cph_ug - 360 * floor((cph_ug + 180) / 360)
let cm_pm_hold_deg = 180 + cph_uh - 360 * floor((cph_uh + 180) / 360)
let cm_pm_equalize_deg = 180 + cph_ue - 360 * floor((cph_ue + 180) / 360)
let pm_deg = min(min(pm_normal_deg, pm_equalize_deg), min(pm_gap_deg, pm_hold_deg))
let cm_pm_deg = min(min(cm_pm_normal_deg, cm_pm_equalize_deg), min(cm_pm_gap_deg, cm_pm_hold_deg))
let fu_normal_mhz = fu_n / 1e6
let fu_gap_mhz = fu_g / 1e6
let fu_hold_mhz = fu_h / 1e6
let fu_equalize_mhz = fu_e / 1e6
let cm_fu_normal_mhz = cfu_n / 1e6
let cm_fu_gap_mhz = cfu_g / 1e6
let cm_fu_hold_mhz = cfu_h / 1e6
let cm_fu_equalize_mhz = cfu_e / 1e6
* closed-loop time constant from the low-frequency feedback factor and the OTA's GBW
let fb_n = mag((v(xno.xdut.vgp) - v(xno.xdut.vgn)) / (v(xno.xdut.outp) - v(xno.xdut.outn)))
let fwd_mag = mag(fwd_n)
meas ac beta_n find fb_n at = 1e4
meas ac a1meg find fwd_mag at = 1e6
let gbw_mhz = a1meg
let tau_ns = 1e3 / (2 * pi * beta_n * gbw_mhz)
let gain_db = a0
echo "pm_deg = $&pm_deg"
echo "pm_normal_deg = $&pm_normal_deg"
echo "pm_gap_deg = $&pm_gap_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_equalize_deg = $&pm_equalize_deg"
echo "fu_normal_mhz = $&fu_normal_mhz"
echo "fu_gap_mhz = $&fu_gap_mhz"
echo "fu_hold_mhz = $&fu_hold_mhz"
echo "fu_equalize_mhz = $&fu_equalize_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_pm_normal_deg = $&cm_pm_normal_deg"
echo "cm_pm_gap_deg = $&cm_pm_gap_deg"
echo "cm_pm_hold_deg = $&cm_pm_hold_deg"
echo "cm_pm_equalize_deg = $&cm_pm_equalize_deg"
echo "cm_fu_normal_mhz = $&cm_fu_normal_mhz"
echo "cm_fu_gap_mhz = $&cm_fu_gap_mhz"
echo "cm_fu_hold_mhz = $&cm_fu_hold_mhz"
echo "cm_fu_equalize_mhz = $&cm_fu_equalize_mhz"
echo "beta_normal = $&beta_n"
echo "gbw_mhz = $&gbw_mhz"
echo "tau_ns = $&tau_ns"
echo "gain_db = $&gain_db"

* Closed-loop gain factor 1/(1 + 1/T) at 100 Hz at four temperatures, with the outputs apart by
* the chopped amplitude 4 x 1.012 (kT/q) ln 8 that they carry there
let k = 0
while k < 4
  let tk = temps[k]
  let lk = 4 * 1.012 * 8.617333e-5 * (tk + 273.15) * ln(8)
  alterparam level = $&lk
  reset
  option temp = $&tk
  op
  let apart = v(xng.xdut.outp) - v(xng.xdut.outn)
  ac lin 1 100 100
  let fwd = (v(xng.xdut.outp) - v(xng.xdut.outn)) / (v(xng.xdut.vgp) - v(xng.xdut.vgn))
  let loop = mag(fwd * (v(xno.xdut.vgp) - v(xno.xdut.vgn)) / (v(xno.xdut.outp) - v(xno.xdut.outn)))
  let factors[k] = 1 / (1 + 1 / loop)
  echo "temp $&tk level $&lk outputs apart $&apart loop gain $&loop"
  let k = k + 1
end
let f0 = factors[0]
let f1 = factors[1]
let f2 = factors[2]
let f3 = factors[3]
echo "preamp_loop_m40 = $&f0"
echo "preamp_loop_27 = $&f1"
echo "preamp_loop_85 = $&f2"
echo "preamp_loop_125 = $&f3"
.endc
.end
