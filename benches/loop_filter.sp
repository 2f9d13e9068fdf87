* filter: loop gains by Tian's method, and the closed-loop factor at four temperatures

.param vac = 1
.param iac = 0
.param dm = -1
.param cmac = 0
.param fsac = 0
.param vdiff = 0
* R_on of the deadband switch at 27 C, tt, from the switch_path bench
.param rswitch = 75

Vdd vdd 0 {vdd}
Vss vss 0 0
Vph1 ph1 0 {vdd}
Vph2 ph2 0 0

* The real bias block feeds the filter, because its current rises by about 60% from 27 to 125 C
* and an ideal 10 uA hid the first build's loss of gain when hot.
Xbias vdd vss ibn_pre ibn_osh ibn_flt iref_fe vcm_pre vcm_out bias
Xlpre ibn_pre ibn_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlosh ibn_osh ibn_osh vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmirror vdd vss iref_fe f1 f8 mirror
* force lines at the emitters' level
Vf1 f1 0 0.8
Vf8 f8 0 0.75

* preamplifier outputs at their common mode (VDD/4) behind the deadband switch
Vinp inps 0 {vdd/4 + vdiff/2}
Vinn inns 0 {vdd/4 - vdiff/2}
Rinp inps inp {rswitch}
Rinn inns inn {rswitch}

Xdut vdd vss inp inn ph1 ph2 ibn_flt vcm_out outp outn filter
* next stage, a sampling converter's input
Clp outp 0 2p
Cln outn 0 2p

* The analyses below open R3, C2, the sense network and the first stage's common-mode network
* inside the cell by alter. These copies, with the sizes of cells/filter.sch (keep them equal),
* close each loop again through a probe, so the operating point does not change.
XR3Pc retp xdut.xp vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=152.64 mult=1 m=1
XR3Nc retn xdut.xn vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=152.64 mult=1 m=1
XC2Pc outn retp sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=12 m=12
XC2Nc outp retn sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=12 m=12
XRSAc cmsr outp vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=1017.58 mult=1 m=1
XRSBc cmsr outn vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=1017.58 mult=1 m=1
XCSAc outp cmsr sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCSBc outn cmsr sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XRCAc cmr xdut.a1 vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=2035.17 mult=1 m=1
XRCBc cmr xdut.a2 vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=2035.17 mult=1 m=1
XCCMAc xdut.a1 cmr sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCCMBc xdut.a2 cmr sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* probes: a series voltage and a current into the amplifier side
Vip xdut.vgp retp dc 0 ac {(1 - cmac - fsac) * vac}
Iip 0 xdut.vgp dc 0 ac {(1 - cmac - fsac) * iac}
Vin xdut.vgn retn dc 0 ac {(1 - cmac - fsac) * dm * vac}
Iin 0 xdut.vgn dc 0 ac {(1 - cmac - fsac) * dm * iac}
Vic xdut.cms cmsr dc 0 ac {cmac * vac}
Iic 0 xdut.cms dc 0 ac {cmac * iac}
* the first stage's common-mode loop, through its load gates
Vfc xdut.cmn cmr dc 0 ac {fsac * vac}
Ifc 0 xdut.cmn dc 0 ac {fsac * iac}

.control
save xdut.vgp xdut.vgn xdut.cms xdut.cmn xdut.tail xdut.a1 xdut.a2 outp outn vip#branch vin#branch vic#branch vfc#branch
let corner_temp = $temp
let temps = vector(4)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let temps[3] = 125
let v1_re = vector(4)
let v1_im = vector(4)
let i1_re = vector(4)
let i1_im = vector(4)
let v2_re = vector(4)
let v2_im = vector(4)
let i2_re = vector(4)
let i2_im = vector(4)
let outputs = vector(4)
let pair_vsd = vector(4)
* Loop variables are made before the first analysis, so that they stay in the constants' plot.
let j = 0
let tk = 0
let cm = 0
let vk = 0
let loop = 0
let fs = 0
let ik = 0
let vout_k = 0
let vin_k = 0
let probe_v = 0
let probe_i = 0

* Runs 0 to 5 sweep the differential, the common-mode and the first stage's common-mode loop at
* the corner's own temperature, a voltage and a current probe each. Runs 6 to 13 take the
* differential loop at 1 Hz, a voltage and a current probe at each of the four temperatures.
let k = 0
while k < 14
  if k < 6
    let tk = corner_temp
    let loop = floor(k / 2)
    let vk = 1 - k + 2 * loop
  else
    let j = floor((k - 6) / 2)
    let tk = temps[j]
    let loop = 0
    let vk = 1 - (k - 6) + 2 * j
  end
  let cm = loop = 1
  let fs = loop = 2
  * the channel's output at this temperature, 8 (kT/q) ln 8 x 1.012, over the filter gain
  * R2/(R1 + R4 + R_on) with the resistors of cells/filter.sch
  let vout_k = 1.012 * 8 * 8.617333e-5 * (tk + 273.15) * ln(8)
  let vin_k = vout_k * (74.45e3 + @rinp[resistance]) / 148.9e3
  let ik = 1 - vk
  alterparam vdiff = $&vin_k
  alterparam vac = $&vk
  alterparam iac = $&ik
  alterparam cmac = $&cm
  alterparam fsac = $&fs
  reset
  * reset brings back the corner's temperature, so the sweep's own is set after it
  option temp = $&tk
  alter @r.xdut.xr3p.x0.rbody[resistance] = 1e15
  alter @r.xdut.xr3p.x0.rhead[resistance] = 1e15
  alter @r.xdut.xr3n.x0.rbody[resistance] = 1e15
  alter @r.xdut.xr3n.x0.rhead[resistance] = 1e15
  alter @r.xdut.xrsa.x0.rbody[resistance] = 1e15
  alter @r.xdut.xrsa.x0.rhead[resistance] = 1e15
  alter @r.xdut.xrsb.x0.rbody[resistance] = 1e15
  alter @r.xdut.xrsb.x0.rhead[resistance] = 1e15
  alter @c.xdut.xc2p.c1[capacitance] = 1e-21
  alter @c.xdut.xc2n.c1[capacitance] = 1e-21
  alter @c.xdut.xcsa.c1[capacitance] = 1e-21
  alter @c.xdut.xcsb.c1[capacitance] = 1e-21
  alter @r.xdut.xrca.x0.rbody[resistance] = 1e15
  alter @r.xdut.xrca.x0.rhead[resistance] = 1e15
  alter @r.xdut.xrcb.x0.rbody[resistance] = 1e15
  alter @r.xdut.xrcb.x0.rhead[resistance] = 1e15
  alter @c.xdut.xccma.c1[capacitance] = 1e-21
  alter @c.xdut.xccmb.c1[capacitance] = 1e-21
  if k < 6
    ac dec 50 100 1g
  else
    if vk = 1
      op
      let outputs[j] = 1000 * (v(outp) - v(outn))
      let pair_vsd[j] = 1000 * (v(xdut.tail) - 0.5 * (v(xdut.a1) + v(xdut.a2) + abs(v(xdut.a1) - v(xdut.a2))))
    end
    ac lin 1 1 1
    let probe_v = (v(xdut.vgp) - v(xdut.vgn)) / 2
    let probe_i = (i(vip) - i(vin)) / 2
    if vk = 1
      let v1_re[j] = real(probe_v)
      let v1_im[j] = imag(probe_v)
      let i1_re[j] = real(probe_i)
      let i1_im[j] = imag(probe_i)
    else
      let v2_re[j] = real(probe_v)
      let v2_im[j] = imag(probe_v)
      let i2_re[j] = real(probe_i)
      let i2_im[j] = imag(probe_i)
    end
  end
  let k = k + 1
end

* margins from the sweeps at the corner's temperature
setplot ac6

* differential loop, per side
let v1 = (ac1.v(xdut.vgp) - ac1.v(xdut.vgn)) / 2
let i1 = (ac1.i(vip) - ac1.i(vin)) / 2
let v2 = (ac2.v(xdut.vgp) - ac2.v(xdut.vgn)) / 2
let i2 = (ac2.i(vip) - ac2.i(vin)) / 2
let tdm = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))

* common-mode feedback loop
let v3 = ac3.v(xdut.cms)
let i3 = ac3.i(vic)
let v4 = ac4.v(xdut.cms)
let i4 = ac4.i(vic)
let tcm = -1 / (1 - 1 / (2 * (i3 * v4 - v3 * i4) + v3 + i4))

* first stage's common-mode loop, closed through RCA, RCB and CCMA, CCMB
let v5 = ac5.v(xdut.cmn)
let i5 = ac5.i(vfc)
let v6 = ac6.v(xdut.cmn)
let i6 = ac6.i(vfc)
let tfs = -1 / (1 - 1 / (2 * (i5 * v6 - v5 * i6) + v5 + i6))

let dm_db = db(tdm)
let dm_ph = 180 / pi * cph(tdm)
let cm_db = db(tcm)
let cm_ph = 180 / pi * cph(tcm)
let fs_db = db(tfs)
let fs_ph = 180 / pi * cph(tfs)
let dm_dc_db = dm_db[0]
let cm_dc_db = cm_db[0]
* Each loop gain can cross 0 dB more than once, so the margin is taken at the first and the last
* crossing and the smaller one is kept.
let fa_dm = -1
let fb_dm = -1
let fa_cm = -1
let fb_cm = -1
let pa_dm = 999
let pb_dm = 999
let pa_cm = 999
let pb_cm = 999
let fa_fs = -1
let fb_fs = -1
let pa_fs = 999
let pb_fs = 999
meas ac fa_dm when dm_db=0 fall=1
meas ac fb_dm when dm_db=0 fall=last
meas ac fa_cm when cm_db=0 fall=1
meas ac fb_cm when cm_db=0 fall=last
meas ac pa_dm find dm_ph at=$&fa_dm
meas ac pb_dm find dm_ph at=$&fb_dm
meas ac pa_cm find cm_ph at=$&fa_cm
meas ac pb_cm find cm_ph at=$&fb_cm
meas ac fa_fs when fs_db=0 fall=1
meas ac fb_fs when fs_db=0 fall=last
meas ac pa_fs find fs_ph at=$&fa_fs
meas ac pb_fs find fs_ph at=$&fb_fs
let pm = 180 + pa_dm
if pb_dm < pa_dm
  let pm = 180 + pb_dm
end
let cm_pm = 180 + pa_cm
if pb_cm < pa_cm
  let cm_pm = 180 + pb_cm
end
let first_stage_cm_pm = 180 + pa_fs
if pb_fs < pa_fs
  let first_stage_cm_pm = 180 + pb_fs
end
let ugf_mhz = fb_dm / 1e6
let cm_ugf_mhz = fb_cm / 1e6
let ok = (fa_dm gt 0) & (fb_dm gt 0) & (fa_cm gt 0) & (fb_cm gt 0) & (pa_dm lt 999) & (pb_dm lt 999) & (pa_cm lt 999) & (pb_cm lt 999) & (fa_fs gt 0) & (fb_fs gt 0) & (pa_fs lt 999) & (pb_fs lt 999)
echo "loop gain at 100 Hz, dB: differential $&dm_dc_db common mode $&cm_dc_db"
if ok
  echo "pm_deg = $&pm"
  echo "cm_pm_deg = $&cm_pm"
  echo "ugf_mhz = $&ugf_mhz"
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
  echo "first_stage_cm_pm_deg = $&first_stage_cm_pm"
else
  echo "a loop-gain measure failed"
end

* closed-loop factor 1/(1 + 1/(A beta)) at each temperature
let pv1 = v1_re + j(v1_im)
let pi1 = i1_re + j(i1_im)
let pv2 = v2_re + j(v2_im)
let pi2 = i2_re + j(i2_im)
let loop_gain = real(-1 / (1 - 1 / (2 * (pi1 * pv2 - pv1 * pi2) + pv1 + pi2)))
let factors = 1 / (1 + 1 / loop_gain)
let j = 0
while j < 4
  let tj = temps[j]
  let gj = loop_gain[j]
  let oj = outputs[j]
  let sj = pair_vsd[j]
  echo "at $&tj C the output is $&oj mV, the input pair has $&sj mV across it and the loop gain is $&gj"
  let j = j + 1
end
if vecmin(loop_gain) > 0
  let f = factors[0]
  echo "filter_loop_m40 = $&f"
  let f = factors[1]
  echo "filter_loop_27 = $&f"
  let f = factors[2]
  echo "filter_loop_85 = $&f"
  let f = factors[3]
  echo "filter_loop_125 = $&f"
else
  echo "a loop gain at 1 Hz is not positive"
end
.endc
.end
