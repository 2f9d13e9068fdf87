v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/schematics/preamp_core.py; change the device table there and run make schematics.} -400 -680 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=S1}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=S8}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=en1}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=en1_n}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=en2}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=en2_n}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=eq}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=eq_n}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=rb_en}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=pass_on}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=pass_n}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=ibias}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=vcm_pre}
C {opin.sym} -400 -300 0 0 {name=p16 lab=OUTP_PRE}
C {opin.sym} -400 -280 0 0 {name=p17 lab=OUTN_PRE}
T {Cap array, 10 units of 0.5 pF with dummies around. Row 1: A B a B A, row 2: B A b A B. A = Cin positive, B = Cin negative, a = Cfb positive, b = Cfb negative.} -400 -300 0 0 0.25 0.25 {}
T {Cin and Cfb: top plate to the chopper and to the virtual ground respectively.} -400 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPBIAS L=1.0 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {diode for the 10 uA sunk by the bias block} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPTAIL L=1.0 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {6x: 60 uA pair tail} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPSRCP L=1.0 W=300 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {15x: 150 uA second stage, gm6 sets p2 in the gap state. L = 1 quarters its output conductance, and the whole mirror shares that L so the ratios hold} 840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPSRCN L=1.0 W=300 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {as MPSRCP} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPCMT1 L=1.0 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=cmt1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {2x: 20 uA per CMFB pair} 1640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPCMT2 L=1.0 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=cmt2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {2x: 20 uA per CMFB pair} 2040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MPINP L=1.5 W=90 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l25 lab=x1p}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=vgp}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDD}
T {low-Vt pair for room at 0.45 V, well on VDD keeps it saturated at ff_hot} 2440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MPINN L=1.5 W=90 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l29 lab=x1n}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=vgn}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VDD}
T {L = 1.5 halves its output conductance, 30 uA each} 2840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNLDP L=1.0 W=12.0 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=x1p}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=vcmfb}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}
T {load 30 uA from the CMFB, three fingers against its diode's two. Standard Vt: half the output conductance of low Vt at the same gate area, which keeps the CMFB pole high} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNLDN L=1.0 W=12.0 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=x1n}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=vcmfb}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}
T {as MNLDP} 440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MN2P L=0.75 W=72.0 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=x1p}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {150 uA, L = 0.75: longer adds gain but C1 takes the gap-state margin} 840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MN2N L=0.75 W=72.0 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=x1n}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VSS}
T {as MN2P} 1240 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CCP model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l49 lab=x1p}
C {lab_pin.sym} 1600 330 0 0 {name=l50 lab=zp}
T {Miller cap about 0.37 pF, GBW about 145 MHz} 1640 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CCN model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l51 lab=x1n}
C {lab_pin.sym} 2000 330 0 0 {name=l52 lab=zn}
T {as CCP} 2040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 300 0 0 {name=RZP W=1.41 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=l53 lab=zp}
C {lab_pin.sym} 2400 330 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 2380 300 0 0 {name=l55 lab=VSS}
T {1.4 kOhm, above 1/gm6: Miller zero in the LHP} 2440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 300 0 0 {name=RZN W=1.41 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 270 0 0 {name=l56 lab=zn}
C {lab_pin.sym} 2800 330 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 2780 300 0 0 {name=l58 lab=VSS}
T {as RZP} 2840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNCLP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=vgp}
C {lab_pin.sym} 20 630 0 1 {name=l61 lab=x1p}
C {lab_pin.sym} 20 600 0 1 {name=l62 lab=VSS}
T {anti-latch: off at 0.45 V, lifts x1p if vgp nears VDD and the pair is cut off} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNCLN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l64 lab=vgn}
C {lab_pin.sym} 420 630 0 1 {name=l65 lab=x1n}
C {lab_pin.sym} 420 600 0 1 {name=l66 lab=VSS}
T {anti-latch} 440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPCMSP L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l67 lab=vcmfb}
C {lab_pin.sym} 780 600 0 0 {name=l68 lab=outp}
C {lab_pin.sym} 820 570 0 1 {name=l69 lab=cmt1}
C {lab_pin.sym} 820 600 0 1 {name=l70 lab=VDD}
T {long L keeps the DDA linear over the output swing, well on VDD as for the pair} 840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MPCMRP L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l71 lab=cmref}
C {lab_pin.sym} 1180 600 0 0 {name=l72 lab=vcm_pre}
C {lab_pin.sym} 1220 570 0 1 {name=l73 lab=cmt1}
C {lab_pin.sym} 1220 600 0 1 {name=l74 lab=VDD}
T {reference side at vcm_pre} 1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MPCMSN L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l75 lab=vcmfb}
C {lab_pin.sym} 1580 600 0 0 {name=l76 lab=outn}
C {lab_pin.sym} 1620 570 0 1 {name=l77 lab=cmt2}
C {lab_pin.sym} 1620 600 0 1 {name=l78 lab=VDD}
T {as MPCMSP} 1640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MPCMRN L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l79 lab=cmref}
C {lab_pin.sym} 1980 600 0 0 {name=l80 lab=vcm_pre}
C {lab_pin.sym} 2020 570 0 1 {name=l81 lab=cmt2}
C {lab_pin.sym} 2020 600 0 1 {name=l82 lab=VDD}
T {as MPCMRP} 2040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MNCMD L=1.0 W=8.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l83 lab=vcmfb}
C {lab_pin.sym} 2380 600 0 0 {name=l84 lab=vcmfb}
C {lab_pin.sym} 2420 630 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2420 600 0 1 {name=l86 lab=VSS}
T {CMFB diode, two fingers of the load. 20 uA keeps its pole clear of the CM crossover} 2440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MNCMR L=1.0 W=8.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l87 lab=cmref}
C {lab_pin.sym} 2780 600 0 0 {name=l88 lab=cmref}
C {lab_pin.sym} 2820 630 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l90 lab=VSS}
T {dummy diode: same VDS on both sides of each pair} 2840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MNCH1P L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l91 lab=S1}
C {lab_pin.sym} -20 900 0 0 {name=l92 lab=en1}
C {lab_pin.sym} 20 930 0 1 {name=l93 lab=cinp}
C {lab_pin.sym} 20 900 0 1 {name=l94 lab=VSS}
T {low-Vt TG: R_on below 1 kOhm at ss_cold, 0.8 to 0.95 V} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MPCH1P L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l95 lab=S1}
C {lab_pin.sym} 380 900 0 0 {name=l96 lab=en1_n}
C {lab_pin.sym} 420 870 0 1 {name=l97 lab=cinp}
C {lab_pin.sym} 420 900 0 1 {name=l98 lab=VDD}
T {pMOS half of the gate, twice the nMOS width} 440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MNCH1N L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l99 lab=S8}
C {lab_pin.sym} 780 900 0 0 {name=l100 lab=en1}
C {lab_pin.sym} 820 930 0 1 {name=l101 lab=cinn}
C {lab_pin.sym} 820 900 0 1 {name=l102 lab=VSS}
T {phase 1: S8 to the negative side} 840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MPCH1N L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l103 lab=S8}
C {lab_pin.sym} 1180 900 0 0 {name=l104 lab=en1_n}
C {lab_pin.sym} 1220 870 0 1 {name=l105 lab=cinn}
C {lab_pin.sym} 1220 900 0 1 {name=l106 lab=VDD}
T {pMOS half of the gate, twice the nMOS width} 1240 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MNCH2P L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l107 lab=S8}
C {lab_pin.sym} 1580 900 0 0 {name=l108 lab=en2}
C {lab_pin.sym} 1620 930 0 1 {name=l109 lab=cinp}
C {lab_pin.sym} 1620 900 0 1 {name=l110 lab=VSS}
T {phase 2: crossed} 1640 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MPCH2P L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l111 lab=S8}
C {lab_pin.sym} 1980 900 0 0 {name=l112 lab=en2_n}
C {lab_pin.sym} 2020 870 0 1 {name=l113 lab=cinp}
C {lab_pin.sym} 2020 900 0 1 {name=l114 lab=VDD}
T {pMOS half of the gate, twice the nMOS width} 2040 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 900 0 0 {name=MNCH2N L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l115 lab=S1}
C {lab_pin.sym} 2380 900 0 0 {name=l116 lab=en2}
C {lab_pin.sym} 2420 930 0 1 {name=l117 lab=cinn}
C {lab_pin.sym} 2420 900 0 1 {name=l118 lab=VSS}
T {as MNCH2P} 2440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 900 0 0 {name=MPCH2N L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l119 lab=S1}
C {lab_pin.sym} 2780 900 0 0 {name=l120 lab=en2_n}
C {lab_pin.sym} 2820 870 0 1 {name=l121 lab=cinn}
C {lab_pin.sym} 2820 900 0 1 {name=l122 lab=VDD}
T {as MPCH2P} 2840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MNEQ L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l123 lab=cinp}
C {lab_pin.sym} -20 1200 0 0 {name=l124 lab=eq}
C {lab_pin.sym} 20 1230 0 1 {name=l125 lab=cinn}
C {lab_pin.sym} 20 1200 0 1 {name=l126 lab=VSS}
T {plate short between the phases: half a chopper switch, Cin/2 settles in about 1 ns} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MPEQ L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l127 lab=cinp}
C {lab_pin.sym} 380 1200 0 0 {name=l128 lab=eq_n}
C {lab_pin.sym} 420 1170 0 1 {name=l129 lab=cinn}
C {lab_pin.sym} 420 1200 0 1 {name=l130 lab=VDD}
T {pMOS half of the gate, twice the nMOS width} 440 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CINP1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l131 lab=cinp}
C {lab_pin.sym} 800 1230 0 0 {name=l132 lab=vgp}
T {0.5 pF unit (W = L from 2 fF/um2 plus perimeter)} 840 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CINP2 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l133 lab=cinp}
C {lab_pin.sym} 1200 1230 0 0 {name=l134 lab=vgp}
T {Cin unit, one of four per side} 1240 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CINP3 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l135 lab=cinp}
C {lab_pin.sym} 1600 1230 0 0 {name=l136 lab=vgp}
T {Cin unit, one of four per side} 1640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CINP4 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l137 lab=cinp}
C {lab_pin.sym} 2000 1230 0 0 {name=l138 lab=vgp}
T {Cin unit, one of four per side} 2040 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1200 0 0 {name=CINN1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l139 lab=cinn}
C {lab_pin.sym} 2400 1230 0 0 {name=l140 lab=vgn}
T {Cin unit, one of four per side} 2440 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1200 0 0 {name=CINN2 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l141 lab=cinn}
C {lab_pin.sym} 2800 1230 0 0 {name=l142 lab=vgn}
T {Cin unit, one of four per side} 2840 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CINN3 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l143 lab=cinn}
C {lab_pin.sym} 0 1530 0 0 {name=l144 lab=vgn}
T {Cin unit, one of four per side} 40 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CINN4 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l145 lab=cinn}
C {lab_pin.sym} 400 1530 0 0 {name=l146 lab=vgn}
T {Cin unit, one of four per side} 440 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CFBP model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l147 lab=vgp}
C {lab_pin.sym} 800 1530 0 0 {name=l148 lab=outn}
T {Cfb, top plate on the virtual ground} 840 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CFBN model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l149 lab=vgn}
C {lab_pin.sym} 1200 1530 0 0 {name=l150 lab=outp}
T {as CFBP} 1240 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1500 0 0 {name=CDUM1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1600 1530 0 0 {name=l152 lab=VSS}
T {dummy of the ring around the array, both plates on VSS} 1640 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=CDUM2 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 2000 1530 0 0 {name=l154 lab=VSS}
T {dummy} 2040 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1500 0 0 {name=CDUM3 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2400 1530 0 0 {name=l156 lab=VSS}
T {dummy} 2440 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1500 0 0 {name=CDUM4 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 2800 1530 0 0 {name=l158 lab=VSS}
T {dummy} 2840 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CDUM5 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 0 1830 0 0 {name=l160 lab=VSS}
T {dummy} 40 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=CDUM6 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 400 1830 0 0 {name=l162 lab=VSS}
T {dummy} 440 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=CDUM7 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 800 1830 0 0 {name=l164 lab=VSS}
T {dummy} 840 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CDUM8 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 1200 1830 0 0 {name=l166 lab=VSS}
T {dummy} 1240 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1800 0 0 {name=CDUM9 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1600 1830 0 0 {name=l168 lab=VSS}
T {dummy} 1640 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1800 0 0 {name=CDUM10 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 2000 1830 0 0 {name=l170 lab=VSS}
T {dummy} 2040 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1800 0 0 {name=CDUM11 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2400 1830 0 0 {name=l172 lab=VSS}
T {dummy} 2440 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1800 0 0 {name=CDUM12 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 2800 1830 0 0 {name=l174 lab=VSS}
T {dummy} 2840 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CDUM13 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 0 2130 0 0 {name=l176 lab=VSS}
T {dummy} 40 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2100 0 0 {name=CDUM14 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 400 2130 0 0 {name=l178 lab=VSS}
T {dummy} 440 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=CDUM15 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 800 2130 0 0 {name=l180 lab=VSS}
T {dummy} 840 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=CDUM16 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1200 2130 0 0 {name=l182 lab=VSS}
T {dummy} 1240 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2100 0 0 {name=CDUM17 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1600 2130 0 0 {name=l184 lab=VSS}
T {dummy} 1640 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2100 0 0 {name=CDUM18 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 2000 2130 0 0 {name=l186 lab=VSS}
T {dummy} 2040 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2100 0 0 {name=RBP1 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2070 0 0 {name=l187 lab=vgp}
C {lab_pin.sym} 2400 2130 0 0 {name=l188 lab=rbp_1}
C {lab_pin.sym} 2380 2100 0 0 {name=l189 lab=VSS}
T {R_b 750 kOhm: 12 fF at each end, R_b C_p about 9 ns} 2440 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 2100 0 0 {name=RBP2 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 2070 0 0 {name=l190 lab=rbp_1}
C {lab_pin.sym} 2800 2130 0 0 {name=l191 lab=rbp_2}
C {lab_pin.sym} 2780 2100 0 0 {name=l192 lab=VSS}
T {ten series segments as drawn, so the bank is as tall as the cap array} 2840 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RBP3 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l193 lab=rbp_2}
C {lab_pin.sym} 0 2430 0 0 {name=l194 lab=rbp_3}
C {lab_pin.sym} -20 2400 0 0 {name=l195 lab=VSS}
T {R_b segment} 40 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=RBP4 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2370 0 0 {name=l196 lab=rbp_3}
C {lab_pin.sym} 400 2430 0 0 {name=l197 lab=rbp_4}
C {lab_pin.sym} 380 2400 0 0 {name=l198 lab=VSS}
T {R_b segment} 440 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 2400 0 0 {name=RBP5 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2370 0 0 {name=l199 lab=rbp_4}
C {lab_pin.sym} 800 2430 0 0 {name=l200 lab=rbp_5}
C {lab_pin.sym} 780 2400 0 0 {name=l201 lab=VSS}
T {R_b segment} 840 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2400 0 0 {name=RBP6 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l202 lab=rbp_5}
C {lab_pin.sym} 1200 2430 0 0 {name=l203 lab=rbp_6}
C {lab_pin.sym} 1180 2400 0 0 {name=l204 lab=VSS}
T {R_b segment} 1240 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=RBP7 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l205 lab=rbp_6}
C {lab_pin.sym} 1600 2430 0 0 {name=l206 lab=rbp_7}
C {lab_pin.sym} 1580 2400 0 0 {name=l207 lab=VSS}
T {R_b segment} 1640 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2400 0 0 {name=RBP8 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2370 0 0 {name=l208 lab=rbp_7}
C {lab_pin.sym} 2000 2430 0 0 {name=l209 lab=rbp_8}
C {lab_pin.sym} 1980 2400 0 0 {name=l210 lab=VSS}
T {R_b segment} 2040 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2400 0 0 {name=RBP9 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2370 0 0 {name=l211 lab=rbp_8}
C {lab_pin.sym} 2400 2430 0 0 {name=l212 lab=rbp_9}
C {lab_pin.sym} 2380 2400 0 0 {name=l213 lab=VSS}
T {R_b segment} 2440 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 2400 0 0 {name=RBP10 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 2370 0 0 {name=l214 lab=rbp_9}
C {lab_pin.sym} 2800 2430 0 0 {name=l215 lab=rbp}
C {lab_pin.sym} 2780 2400 0 0 {name=l216 lab=VSS}
T {R_b segment} 2840 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 2700 0 0 {name=RBN1 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2670 0 0 {name=l217 lab=vgn}
C {lab_pin.sym} 0 2730 0 0 {name=l218 lab=rbn_1}
C {lab_pin.sym} -20 2700 0 0 {name=l219 lab=VSS}
T {as RBP1} 40 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 2700 0 0 {name=RBN2 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2670 0 0 {name=l220 lab=rbn_1}
C {lab_pin.sym} 400 2730 0 0 {name=l221 lab=rbn_2}
C {lab_pin.sym} 380 2700 0 0 {name=l222 lab=VSS}
T {R_b segment} 440 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 2700 0 0 {name=RBN3 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2670 0 0 {name=l223 lab=rbn_2}
C {lab_pin.sym} 800 2730 0 0 {name=l224 lab=rbn_3}
C {lab_pin.sym} 780 2700 0 0 {name=l225 lab=VSS}
T {R_b segment} 840 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2700 0 0 {name=RBN4 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2670 0 0 {name=l226 lab=rbn_3}
C {lab_pin.sym} 1200 2730 0 0 {name=l227 lab=rbn_4}
C {lab_pin.sym} 1180 2700 0 0 {name=l228 lab=VSS}
T {R_b segment} 1240 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2700 0 0 {name=RBN5 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2670 0 0 {name=l229 lab=rbn_4}
C {lab_pin.sym} 1600 2730 0 0 {name=l230 lab=rbn_5}
C {lab_pin.sym} 1580 2700 0 0 {name=l231 lab=VSS}
T {R_b segment} 1640 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2700 0 0 {name=RBN6 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2670 0 0 {name=l232 lab=rbn_5}
C {lab_pin.sym} 2000 2730 0 0 {name=l233 lab=rbn_6}
C {lab_pin.sym} 1980 2700 0 0 {name=l234 lab=VSS}
T {R_b segment} 2040 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2700 0 0 {name=RBN7 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2670 0 0 {name=l235 lab=rbn_6}
C {lab_pin.sym} 2400 2730 0 0 {name=l236 lab=rbn_7}
C {lab_pin.sym} 2380 2700 0 0 {name=l237 lab=VSS}
T {R_b segment} 2440 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 2700 0 0 {name=RBN8 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 2670 0 0 {name=l238 lab=rbn_7}
C {lab_pin.sym} 2800 2730 0 0 {name=l239 lab=rbn_8}
C {lab_pin.sym} 2780 2700 0 0 {name=l240 lab=VSS}
T {R_b segment} 2840 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=RBN9 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l241 lab=rbn_8}
C {lab_pin.sym} 0 3030 0 0 {name=l242 lab=rbn_9}
C {lab_pin.sym} -20 3000 0 0 {name=l243 lab=VSS}
T {R_b segment} 40 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 3000 0 0 {name=RBN10 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 0 {name=l244 lab=rbn_9}
C {lab_pin.sym} 400 3030 0 0 {name=l245 lab=rbn}
C {lab_pin.sym} 380 3000 0 0 {name=l246 lab=VSS}
T {R_b segment} 440 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=MNRBP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l247 lab=outn}
C {lab_pin.sym} 780 3000 0 0 {name=l248 lab=rb_en}
C {lab_pin.sym} 820 3030 0 1 {name=l249 lab=rbp}
C {lab_pin.sym} 820 3000 0 1 {name=l250 lab=VSS}
T {minimum nMOS on the output side, least junction at the switched end} 840 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=MNRBN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l251 lab=outp}
C {lab_pin.sym} 1180 3000 0 0 {name=l252 lab=rb_en}
C {lab_pin.sym} 1220 3030 0 1 {name=l253 lab=rbn}
C {lab_pin.sym} 1220 3000 0 1 {name=l254 lab=VSS}
T {as MNRBP} 1240 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3000 0 0 {name=MNDBP L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l255 lab=outp}
C {lab_pin.sym} 1580 3000 0 0 {name=l256 lab=pass_on}
C {lab_pin.sym} 1620 3030 0 1 {name=l257 lab=OUTP_PRE}
C {lab_pin.sym} 1620 3000 0 1 {name=l258 lab=VSS}
T {deadband switch, R_on 45 to 135 Ohm over corners and temperature, against 74 kOhm} 1640 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3000 0 0 {name=MPDBP L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3030 0 1 {name=l259 lab=outp}
C {lab_pin.sym} 1980 3000 0 0 {name=l260 lab=pass_n}
C {lab_pin.sym} 2020 2970 0 1 {name=l261 lab=OUTP_PRE}
C {lab_pin.sym} 2020 3000 0 1 {name=l262 lab=VDD}
T {pMOS half, below threshold at the 0.3 to 0.6 V it carries} 2040 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3000 0 0 {name=MNDBN L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2970 0 1 {name=l263 lab=outn}
C {lab_pin.sym} 2380 3000 0 0 {name=l264 lab=pass_on}
C {lab_pin.sym} 2420 3030 0 1 {name=l265 lab=OUTN_PRE}
C {lab_pin.sym} 2420 3000 0 1 {name=l266 lab=VSS}
T {as MNDBP} 2440 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3000 0 0 {name=MPDBN L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3030 0 1 {name=l267 lab=outn}
C {lab_pin.sym} 2780 3000 0 0 {name=l268 lab=pass_n}
C {lab_pin.sym} 2820 2970 0 1 {name=l269 lab=OUTN_PRE}
C {lab_pin.sym} 2820 3000 0 1 {name=l270 lab=VDD}
T {as MPDBP} 2840 3040 0 0 0.15 0.15 {}
