Preamplifier noise at its output in phase 1, and the supply's path to it, for the model

* DC feedback through 1 GH from each virtual ground to the opposite output, open above 100 Hz, as in
* the loop bench. The source resistances make no noise of their own, because the front end's
* noise is counted from its own run.
.option rshunt=1e12
.options abstol=1e-10 itl1=1000
vdd vdd 0 dc {vdd} ac 1
ibias ibias 0 10u
vcm vcm_pre 0 {vdd/4}
ve1 e1 0 0.9
ve8 e8 0 0.9
rs1 e1 s1 1k noisy=0
rs8 e8 s8 1k noisy=0
* phase 1 as the drivers hold it, R_b open and the deadband switch on
ven1 en1 0 {vdd}
ven1n en1_n 0 0
ven2 en2 0 0
ven2n en2_n 0 {vdd}
veq eq 0 0
veqn eq_n 0 {vdd}
vrben rb_en 0 0
vpasson pass_on 0 {vdd}
vpassn pass_n 0 0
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

lbp xpre.vgp lbp_end 1e9
vlbp lbp_end xpre.outn 0
lbn xpre.vgn lbn_end 1e9
vlbn lbn_end xpre.outp 0
ltp xpre.cinp e1 1e9
ltn xpre.cinn e1 1e9
.nodeset v(xpre.vgp)=0.45 v(xpre.vgn)=0.45 v(xpre.outp)=0.45 v(xpre.outn)=0.45 v(xpre.x1p)=0.55 v(xpre.x1n)=0.55
+ v(outp_pre)=0.45 v(outn_pre)=0.45 v(dp)=0.45 v(dn)=0.45

.control
noise v(outp_pre, outn_pre) vdd dec 10 0.1 1g
setplot previous
wrdata preamp_noise.txt onoise_spectrum
ac dec 10 1meg 1g
let supply_path = v(outp_pre) - v(outn_pre)
wrdata preamp_supply.txt supply_path
.endc
.end
