preamp_core saturation margins in hold, inputs at 0.9 V
vdd vdd 0 {vdd}
ibias ibias 0 10u
vcm vcm_pre 0 {vdd/4}
ve1 e1 0 0.9
ve8 e8 0 0.9
rs1 e1 s1 1k
rs8 e8 s8 1k
* switch states as the drivers hold them
ven1 en1 0 {vdd}
ven1n en1_n 0 0
ven2 en2 0 {vdd}
ven2n en2_n 0 0
veq eq 0 0
veqn eq_n 0 {vdd}
vrben rb_en 0 {vdd}
vpasson pass_on 0 0
vpassn pass_n 0 {vdd}
xdut vdd 0 s1 s8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibias vcm_pre outp_pre outn_pre preamp_core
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
op
* margin = |vds| - |vdsat| in mV
let mnldp = 1000 * (abs(@m.xdut.xmnldp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnldp.msky130_fd_pr__nfet_01v8[vdsat]))
let mnldn = 1000 * (abs(@m.xdut.xmnldn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnldn.msky130_fd_pr__nfet_01v8[vdsat]))
let mn2p = 1000 * (abs(@m.xdut.xmn2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmn2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mn2n = 1000 * (abs(@m.xdut.xmn2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmn2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mncmd = 1000 * (abs(@m.xdut.xmncmd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmncmd.msky130_fd_pr__nfet_01v8[vdsat]))
let mncmr = 1000 * (abs(@m.xdut.xmncmr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmncmr.msky130_fd_pr__nfet_01v8[vdsat]))
let mpbias = 1000 * (abs(@m.xdut.xmpbias.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpbias.msky130_fd_pr__pfet_01v8[vdsat]))
let mptail = 1000 * (abs(@m.xdut.xmptail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmptail.msky130_fd_pr__pfet_01v8[vdsat]))
let mpsrcp = 1000 * (abs(@m.xdut.xmpsrcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpsrcp.msky130_fd_pr__pfet_01v8[vdsat]))
let mpsrcn = 1000 * (abs(@m.xdut.xmpsrcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpsrcn.msky130_fd_pr__pfet_01v8[vdsat]))
let mpcmt1 = 1000 * (abs(@m.xdut.xmpcmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpcmt1.msky130_fd_pr__pfet_01v8[vdsat]))
let mpcmt2 = 1000 * (abs(@m.xdut.xmpcmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpcmt2.msky130_fd_pr__pfet_01v8[vdsat]))
let mpinp = 1000 * (abs(@m.xdut.xmpinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mpinn = 1000 * (abs(@m.xdut.xmpinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mpcmsp = 1000 * (abs(@m.xdut.xmpcmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpcmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mpcmrp = 1000 * (abs(@m.xdut.xmpcmrp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpcmrp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mpcmsn = 1000 * (abs(@m.xdut.xmpcmsn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpcmsn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mpcmrn = 1000 * (abs(@m.xdut.xmpcmrn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpcmrn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
compose margins values $&mnldp $&mnldn $&mn2p $&mn2n $&mncmd $&mncmr $&mpbias $&mptail $&mpsrcp $&mpsrcn $&mpcmt1 $&mpcmt2 $&mpinp $&mpinn $&mpcmsp $&mpcmrp $&mpcmsn $&mpcmrn
let preamp_min_margin_mv = vecmin(margins)
* Raising the input common mode takes the same from the tail's drain-source voltage,
* lowering it takes the same from the pair's.
compose lows values $&mpinp $&mpinn
let preamp_cm_room_low_mv = vecmin(lows)
let preamp_cm_room_high_mv = mptail
compose rooms values $&preamp_cm_room_low_mv $&preamp_cm_room_high_mv
let preamp_cm_room_mv = vecmin(rooms)
let preamp_supply_ua = -1e6 * i(vdd)
print mnldp mnldn mn2p mn2n mncmd mncmr mpbias mptail mpsrcp
print mpsrcn mpcmt1 mpcmt2 mpinp mpinn mpcmsp mpcmrp mpcmsn mpcmrn
print v(xdut.vgp) v(xdut.outp) v(xdut.x1p) v(xdut.tail) v(xdut.vcmfb) v(xdut.cmt1) v(ibias)
print preamp_supply_ua preamp_cm_room_low_mv preamp_cm_room_high_mv preamp_cm_room_mv preamp_min_margin_mv
.endc
.end
