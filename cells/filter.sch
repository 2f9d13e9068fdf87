v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1800 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1800 -590 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1700 0 0 0 {name=p3 lab=INP}
C {ipin.sym} -1700 400 0 0 {name=p4 lab=INN}
C {ipin.sym} -1700 900 0 0 {name=p5 lab=ph1}
C {ipin.sym} -1700 1300 0 0 {name=p6 lab=ph2}
C {iopin.sym} 3330 -20 0 1 {name=p7 lab=ibias}
C {ipin.sym} 3050 200 0 1 {name=p8 lab=vcm_out}
C {opin.sym} 1030 100 0 0 {name=p9 lab=OUTP}
C {opin.sym} 1680 100 0 0 {name=p10 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} -1600 960 0 0 {name=MN1a L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1600 840 0 0 {name=MP1a L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1350 960 0 0 {name=MN1b L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1350 840 0 0 {name=MP1b L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1360 0 0 {name=MN2a L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1600 1240 0 0 {name=MP2a L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1350 1360 0 0 {name=MN2b L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1350 1240 0 0 {name=MP2b L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -20 3 1 {name=MS1 L=0.15 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1500 380 3 1 {name=MS2 L=0.15 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1500 250 3 1 {name=MS3 L=0.15 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1500 110 3 1 {name=MS4 L=0.15 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1250 0 3 0 {name=R1P W=0.69 L=64.51 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1250 400 3 0 {name=R1N W=0.69 L=64.51 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1050 0 3 0 {name=R4P W=0.69 L=87 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1050 400 3 0 {name=R4N W=0.69 L=87 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1150 200 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=15 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -850 -120 3 0 {name=R2P W=0.69 L=308.94 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -850 580 3 0 {name=R2N W=0.69 L=308.94 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -850 0 3 0 {name=R3P W=0.69 L=152.64 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -850 400 3 0 {name=R3N W=0.69 L=152.64 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -950 200 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=13 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -90 0 0 {name=C2P model=cap_mim_m3_1 W=41 L=41 MF=12 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 490 2 0 {name=C2N model=cap_mim_m3_1 W=41 L=41 MF=12 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3350 -170 0 1 {name=MB0 L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -170 0 0 {name=MT L=4 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3550 -170 0 0 {name=MB5 L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3550 100 0 0 {name=MNB L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 0 0 0 {name=M1 L=2 W=100 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=2 W=100 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 280 0 0 {name=M3A L=16 W=64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 280 0 0 {name=M3B L=16 W=64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -170 90 3 0 {name=RCA W=0.69 L=2035.17 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 90 90 1 0 {name=RCB W=0.69 L=2035.17 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -170 170 3 0 {name=CCMA model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 90 170 1 0 {name=CCMB model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -450 90 0 0 {name=MNCLA L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 110 0 1 {name=MNCLB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 280 0 0 {name=M6A L=16 W=512 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 280 0 0 {name=M6B L=16 W=512 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -170 0 0 {name=M7FA L=4 W=200 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -170 0 0 {name=M7FB L=4 W=200 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -170 0 0 {name=M7CA L=4 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -170 0 0 {name=M7CB L=4 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 710 200 3 0 {name=RZA W=0.69 L=8.14 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1360 40 3 0 {name=RZB W=0.69 L=8.14 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 200 1 0 {name=CCA model=cap_mim_m3_1 W=70.5 L=70.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 40 1 0 {name=CCB model=cap_mim_m3_1 W=70.5 L=70.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2150 0 0 0 {name=RSA W=0.69 L=1017.58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RSB W=0.69 L=1017.58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 0 0 0 {name=CSA model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=CSB model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=M10 L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2950 200 0 1 {name=M11 L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2810 340 0 0 {name=M12 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2910 -170 0 0 {name=MPC L=4 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
N -1500 0 -1500 40 {lab=VSS}
N -1500 130 -1500 170 {lab=VSS}
N -1500 270 -1500 310 {lab=VSS}
N -1500 400 -1500 440 {lab=VSS}
N -1470 0 -1430 0 {lab=dp}
N -1470 130 -1430 130 {lab=dp}
N -1430 130 -1430 0 {lab=dp}
N -1470 270 -1430 270 {lab=dn}
N -1430 270 -1430 400 {lab=dn}
N -1470 400 -1430 400 {lab=dn}
N -1530 0 -1580 0 {lab=INP}
N -1580 0 -1580 270 {lab=INP}
N -1580 270 -1530 270 {lab=INP}
N -1530 130 -1620 130 {lab=INN}
N -1620 130 -1620 400 {lab=INN}
N -1620 400 -1530 400 {lab=INN}
N -1700 0 -1580 0 {lab=INP}
N -1700 400 -1620 400 {lab=INN}
N -1620 840 -1640 840 {lab=ph1}
N -1640 840 -1640 960 {lab=ph1}
N -1640 960 -1620 960 {lab=ph1}
N -1580 870 -1580 900 {lab=ph1n}
N -1580 900 -1580 930 {lab=ph1n}
N -1580 840 -1580 810 {lab=VDD}
N -1580 960 -1580 990 {lab=VSS}
N -1580 810 -1580 790 {lab=VDD}
N -1580 990 -1580 1110 {lab=VSS}
N -1370 840 -1390 840 {lab=ph1n}
N -1390 840 -1390 960 {lab=ph1n}
N -1390 960 -1370 960 {lab=ph1n}
N -1330 870 -1330 900 {lab=ph1b}
N -1330 900 -1330 930 {lab=ph1b}
N -1330 840 -1330 810 {lab=VDD}
N -1330 960 -1330 990 {lab=VSS}
N -1330 810 -1330 790 {lab=VDD}
N -1330 990 -1330 1110 {lab=VSS}
N -1580 900 -1390 900 {lab=ph1n}
N -1700 900 -1640 900 {lab=ph1}
N -1330 900 -1150 900 {lab=ph1b}
N -1700 790 -1300 790 {lab=VDD}
N -1700 1110 -1300 1110 {lab=VSS}
N -1620 1240 -1640 1240 {lab=ph2}
N -1640 1240 -1640 1360 {lab=ph2}
N -1640 1360 -1620 1360 {lab=ph2}
N -1580 1270 -1580 1300 {lab=ph2n}
N -1580 1300 -1580 1330 {lab=ph2n}
N -1580 1240 -1580 1210 {lab=VDD}
N -1580 1360 -1580 1390 {lab=VSS}
N -1580 1210 -1580 1190 {lab=VDD}
N -1580 1390 -1580 1510 {lab=VSS}
N -1370 1240 -1390 1240 {lab=ph2n}
N -1390 1240 -1390 1360 {lab=ph2n}
N -1390 1360 -1370 1360 {lab=ph2n}
N -1330 1270 -1330 1300 {lab=ph2b}
N -1330 1300 -1330 1330 {lab=ph2b}
N -1330 1240 -1330 1210 {lab=VDD}
N -1330 1360 -1330 1390 {lab=VSS}
N -1330 1210 -1330 1190 {lab=VDD}
N -1330 1390 -1330 1510 {lab=VSS}
N -1580 1300 -1390 1300 {lab=ph2n}
N -1700 1300 -1640 1300 {lab=ph2}
N -1330 1300 -1150 1300 {lab=ph2b}
N -1700 1190 -1300 1190 {lab=VDD}
N -1700 1510 -1300 1510 {lab=VSS}
N -1430 0 -1280 0 {lab=dp}
N -1220 0 -1080 0 {lab=yp}
N -1020 0 -880 0 {lab=xp}
N -950 0 -950 -120 {lab=xp}
N -950 -120 -880 -120 {lab=xp}
N -820 0 -320 0 {lab=vgp}
N -700 -60 -700 0 {lab=vgp}
N -700 -120 -700 -150 {lab=OUTN}
N -1430 400 -1280 400 {lab=dn}
N -1220 400 -1080 400 {lab=yn}
N -1020 400 -880 400 {lab=xn}
N -950 400 -950 580 {lab=xn}
N -950 580 -880 580 {lab=xn}
N -820 400 -320 400 {lab=vgn}
N -700 460 -700 400 {lab=vgn}
N -700 520 -700 550 {lab=OUTP}
N -1150 0 -1150 170 {lab=yp}
N -1150 230 -1150 400 {lab=yn}
N -950 0 -950 170 {lab=xp}
N -950 230 -950 400 {lab=xn}
N -40 -200 -40 -300 {lab=VDD}
N -40 -140 -40 -70 {lab=tail}
N -280 -30 -280 -70 {lab=tail}
N -280 -70 220 -70 {lab=tail}
N 220 -70 220 -30 {lab=tail}
N -40 -170 -40 -200 {lab=VDD}
N -280 0 -280 -30 {lab=tail}
N 220 0 220 -30 {lab=tail}
N -280 30 -280 250 {lab=a1}
N 220 30 220 250 {lab=a2}
N -280 90 -200 90 {lab=a1}
N -140 90 -40 90 {lab=cmn}
N -40 90 60 90 {lab=cmn}
N 120 90 220 90 {lab=a2}
N -280 170 -200 170 {lab=a1}
N -140 170 -40 170 {lab=cmn}
N -40 170 60 170 {lab=cmn}
N 120 170 220 170 {lab=a2}
N -40 90 -40 330 {lab=cmn}
N -40 330 -340 330 {lab=cmn}
N -340 330 -340 280 {lab=cmn}
N -340 280 -320 280 {lab=cmn}
N -40 280 180 280 {lab=cmn}
N -280 280 -280 310 {lab=VSS}
N -280 310 -280 480 {lab=VSS}
N 220 280 220 310 {lab=VSS}
N 220 310 220 480 {lab=VSS}
N -490 0 -490 90 {lab=vgp}
N -490 90 -470 90 {lab=vgp}
N -430 120 -430 130 {lab=a1}
N -430 130 -280 130 {lab=a1}
N 360 140 220 140 {lab=a2}
N 360 110 320 110 {lab=VSS}
N 670 -170 670 -200 {lab=VDD}
N 920 -170 920 -200 {lab=VDD}
N 920 280 920 310 {lab=VSS}
N 670 -200 670 -300 {lab=VDD}
N 920 -200 920 -300 {lab=VDD}
N 920 310 920 480 {lab=VSS}
N 670 -140 670 -90 {lab=OUTP}
N 670 -90 920 -90 {lab=OUTP}
N 920 -140 920 250 {lab=OUTP}
N -280 200 650 200 {lab=a1}
N 650 200 680 200 {lab=a1}
N 740 200 780 200 {lab=za}
N 840 200 920 200 {lab=OUTP}
N 650 200 650 330 {lab=a1}
N 650 330 850 330 {lab=a1}
N 850 330 850 280 {lab=a1}
N 850 280 880 280 {lab=a1}
N 920 100 1030 100 {lab=OUTP}
N 1320 -170 1320 -200 {lab=VDD}
N 1570 -170 1570 -200 {lab=VDD}
N 1570 280 1570 310 {lab=VSS}
N 1320 -200 1320 -300 {lab=VDD}
N 1570 -200 1570 -300 {lab=VDD}
N 1570 310 1570 480 {lab=VSS}
N 1320 -140 1320 -90 {lab=OUTN}
N 1320 -90 1570 -90 {lab=OUTN}
N 1570 -140 1570 250 {lab=OUTN}
N 220 40 1300 40 {lab=a2}
N 1300 40 1330 40 {lab=a2}
N 1390 40 1430 40 {lab=zb}
N 1490 40 1570 40 {lab=OUTN}
N 1300 40 1300 330 {lab=a2}
N 1300 330 1500 330 {lab=a2}
N 1500 330 1500 280 {lab=a2}
N 1500 280 1530 280 {lab=a2}
N 1570 100 1680 100 {lab=OUTN}
N 2150 -30 2150 -60 {lab=OUTP}
N 2150 -60 2250 -60 {lab=OUTP}
N 2250 -60 2250 -30 {lab=OUTP}
N 2400 -30 2400 -60 {lab=OUTN}
N 2400 -60 2500 -60 {lab=OUTN}
N 2500 -60 2500 -30 {lab=OUTN}
N 2150 30 2150 90 {lab=cms}
N 2150 90 2630 90 {lab=cms}
N 2630 90 2630 200 {lab=cms}
N 2250 30 2250 90 {lab=cms}
N 2400 30 2400 90 {lab=cms}
N 2500 30 2500 90 {lab=cms}
N 2630 200 2680 200 {lab=cms}
N 2720 230 2720 270 {lab=ctail}
N 2720 270 2930 270 {lab=ctail}
N 2930 270 2930 230 {lab=ctail}
N 2830 270 2830 310 {lab=ctail}
N 2830 370 2830 480 {lab=VSS}
N 2720 200 2770 200 {lab=VSS}
N 2930 200 2880 200 {lab=VSS}
N 2830 340 2830 370 {lab=VSS}
N 2930 -170 2930 -200 {lab=VDD}
N 2930 -200 2930 -300 {lab=VDD}
N 2930 -140 2930 170 {lab=pcm}
N 2890 -170 2870 -170 {lab=pcm}
N 2870 -170 2870 -100 {lab=pcm}
N 2870 -100 2930 -100 {lab=pcm}
N 2970 200 3050 200 {lab=vcm_out}
N 3330 -170 3330 -200 {lab=VDD}
N 3570 -170 3570 -200 {lab=VDD}
N 3570 100 3570 130 {lab=VSS}
N 3330 -200 3330 -300 {lab=VDD}
N 3570 -200 3570 -300 {lab=VDD}
N 3570 130 3570 480 {lab=VSS}
N 3370 -170 3530 -170 {lab=ibias}
N 3450 -170 3450 -100 {lab=ibias}
N 3450 -100 3330 -100 {lab=ibias}
N 3330 -140 3330 -20 {lab=ibias}
N 3570 -140 3570 70 {lab=nbias}
N 3530 100 3490 100 {lab=nbias}
N 3490 100 3490 30 {lab=nbias}
N 3490 30 3570 30 {lab=nbias}
N -340 -300 3570 -300 {lab=VDD}
N -340 480 3570 480 {lab=VSS}
N -1250 20 -1250 40 {lab=VSS}
N -1250 420 -1250 440 {lab=VSS}
N -1050 20 -1050 40 {lab=VSS}
N -1050 420 -1050 440 {lab=VSS}
N -850 -100 -850 -80 {lab=VSS}
N -850 600 -850 620 {lab=VSS}
N -850 20 -850 40 {lab=VSS}
N -850 420 -850 440 {lab=VSS}
N -430 60 -430 40 {lab=VDD}
N -430 90 -330 90 {lab=VSS}
N 360 80 360 60 {lab=VDD}
N 2720 170 2720 150 {lab=VDD}
C {lab_pin.sym} -1500 40 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1500 170 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1500 310 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1500 440 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1500 -40 0 0 {name=l5 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -1500 360 0 0 {name=l6 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -1500 230 0 0 {name=l7 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} -1500 90 0 0 {name=l8 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} -1150 900 0 1 {name=l9 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -1480 900 0 1 {name=l10 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} -1700 790 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1700 1110 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1150 1300 0 1 {name=l13 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} -1480 1300 0 1 {name=l14 sig_type=std_logic lab=ph2n}
C {lab_pin.sym} -1700 1190 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1700 1510 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -820 -120 0 1 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -700 -150 0 1 {name=l18 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -1150 0 0 1 {name=l19 sig_type=std_logic lab=yp}
C {lab_pin.sym} -950 0 0 1 {name=l20 sig_type=std_logic lab=xp}
C {lab_pin.sym} -760 0 0 1 {name=l21 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -820 580 0 1 {name=l22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -700 550 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -1150 400 0 1 {name=l24 sig_type=std_logic lab=yn}
C {lab_pin.sym} -950 400 0 1 {name=l25 sig_type=std_logic lab=xn}
C {lab_pin.sym} -760 400 0 1 {name=l26 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -1430 80 0 0 {name=l27 sig_type=std_logic lab=dp}
C {lab_pin.sym} -1430 320 0 0 {name=l28 sig_type=std_logic lab=dn}
C {lab_pin.sym} -200 -70 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} -40 330 0 1 {name=l30 sig_type=std_logic lab=cmn}
C {lab_pin.sym} -170 110 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 90 70 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 110 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 110 0 1 {name=l34 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 180 0 0 0 {name=l35 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -280 200 0 0 {name=l36 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 40 0 1 {name=l37 sig_type=std_logic lab=a2}
C {lab_pin.sym} 710 220 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 200 0 1 {name=l39 sig_type=std_logic lab=za}
C {lab_pin.sym} 1360 60 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 40 0 1 {name=l41 sig_type=std_logic lab=zb}
C {lab_pin.sym} 2130 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2150 -60 0 0 {name=l44 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2400 -60 0 0 {name=l45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2570 90 0 1 {name=l46 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2770 270 0 1 {name=l47 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2770 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 200 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2930 0 0 1 {name=l50 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 3570 0 0 1 {name=l51 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -340 -300 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -340 480 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1250 40 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1250 440 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1050 40 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1050 440 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -850 -80 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -850 620 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -850 40 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -850 440 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -170 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -430 40 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -330 90 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 60 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 630 -170 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 -170 0 0 {name=l67 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 880 -170 0 0 {name=l68 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 1530 -170 0 0 {name=l69 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 2720 150 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2790 340 0 0 {name=l71 sig_type=std_logic lab=nbias}
T {Demodulating active-RC filter: phase switches and a differential biquad around a two-stage OTA} -1800 -720 0 0 0.6 0.6 {}
T {Third order: real pole near 78 kHz, biquad f0 17 kHz and Q 0.57.} -1800 -660 0 0 0.3 0.3 {}
T {Demodulator} -1720 -420 0 0 0.45 0.45 {}
T {MS1 to MS4: R_on 15 to 35 Ohm. The off
switch leaks below 1 pA at 125 C,
because its gate sits at least 0.3 V
below both ends} -1720 -360 0 0 0.2 0.2 {}
T {Phase buffers} -1720 720 0 0 0.45 0.45 {}
T {phase buffer} -1640 1125 0 0 0.18 0.18 {}
T {drives two switch gates} -1390 1125 0 0 0.18 0.18 {}
T {phase buffer} -1640 1525 0 0 0.18 0.18 {}
T {drives two switch gates} -1390 1525 0 0 0.18 0.18 {}
T {T networks} -1300 -420 0 0 0.45 0.45 {}
T {input resistor, with
R4 sets the gain
R2/(R1 + R4)} -1310 60 0 0 0.2 0.2 {}
T {second part of the
input resistor, real
pole with C3} -1070 60 0 0 0.2 0.2 {}
T {sets Q with C1,
noise x1.49 at the
input} -890 60 0 0 0.2 0.2 {}
T {feedback resistor, trims the
channel to 8 (kT/q) ln 8 at 27
C} -810 -190 0 0 0.2 0.2 {}
T {integrating C2, f0 17
kHz} -620 -130 0 0 0.2 0.2 {}
T {input resistor, with
R4 sets the gain
R2/(R1 + R4)} -1310 460 0 0 0.2 0.2 {}
T {second part of the
input resistor, real
pole with C3} -1070 460 0 0 0.2 0.2 {}
T {sets Q with C1,
noise x1.49 at the
input} -890 280 0 0 0.2 0.2 {}
T {feedback resistor, trims the
channel to 8 (kT/q) ln 8 at 27
C} -810 610 0 0 0.2 0.2 {}
T {integrating C2, f0 17
kHz} -620 510 0 0 0.2 0.2 {}
T {differential C3, real
pole near 78 kHz,
bridges the deadband
notches} -1130 240 0 0 0.2 0.2 {}
T {differential C1, f0 17
kHz and Q 0.57} -930 240 0 0 0.2 0.2 {}
T {First stage} -500 -420 0 0 0.45 0.45 {}
T {input pair tail, 20 uA} -20 -220 0 0 0.2 0.2 {}
T {M1, M2: low-Vt pair for 0.6 V inputs, large area for 1/f
noise} -260 -260 0 0 0.18 0.18 {}
T {M3A, M3B: low-Vt load, 10 uA, long for
low 1/f noise, W/L = 4 keeps the pair
saturated at 125 C} 260 320 0 0 0.18 0.18 {}
T {RCA, RCB: first stage common mode, diode for common mode
only. CCMA, CCMB: 5 pF across RCA, so the load gates follow
a common-mode step at once} -560 420 0 0 0.18 0.18 {}
T {At power-up in hold the first stage can settle with its
inputs near VDD and the pair cut off, hence MNCLA and MNCLB.} -560 530 0 0 0.18 0.18 {}
T {anti-latch: off at the 0.6 V
inputs; with vgp near VDD it
feeds the load more than 1/8
of M7's current, so M6A pulls
OUTP down} -650 150 0 0 0.2 0.2 {}
T {anti-latch, as MNCLA} 420 150 0 0 0.2 0.2 {}
T {Second stage and Miller compensation} 550 -420 0 0 0.45 0.45 {}
T {fixed 50 uA of the output
current, L = 4 for output
resistance at the high output
when hot} 690 -230 0 0 0.2 0.2 {}
T {common-mode
controlled, 40 uA at
balance} 940 -230 0 0 0.2 0.2 {}
T {8 x M3A, so 80 uA} 940 310 0 0 0.2 0.2 {}
T {nulling resistor well
above 1/gm of M6A, zero in
the left half plane near 5
MHz} 650 250 0 0 0.2 0.2 {}
T {Miller capacitor,
10 pF} 790 140 0 0 0.2 0.2 {}
T {as M7FA} 1340 -230 0 0 0.2 0.2 {}
T {common-mode
controlled, 40 uA at
balance} 1590 -230 0 0 0.2 0.2 {}
T {8 x M3B, so 80 uA} 1590 310 0 0 0.2 0.2 {}
T {as RZA} 1300 90 0 0 0.2 0.2 {}
T {Miller capacitor,
10 pF} 1440 -20 0 0 0.2 0.2 {}
T {Common-mode feedback} 2050 -420 0 0 0.45 0.45 {}
T {output common-
mode sense} 2165 40 0 0 0.2 0.2 {}
T {sense zero
near 1 MHz} 2265 40 0 0 0.2 0.2 {}
T {output common-
mode sense} 2415 40 0 0 0.2 0.2 {}
T {sense zero
near 1 MHz} 2515 40 0 0 0.2 0.2 {}
T {low-Vt pair, inputs at
VDD/2} 2660 120 0 0 0.2 0.2 {}
T {common-mode tail, 20 uA} 2850 370 0 0 0.2 0.2 {}
T {10 uA at balance, 4 x
into M7C} 2950 -230 0 0 0.2 0.2 {}
T {Bias} 3250 -420 0 0 0.45 0.45 {}
T {bias diode, 10 uA, low-Vt and
wide for VSG near 0.7 V, L = 4
as the output sources} 3090 -280 0 0 0.2 0.2 {}
T {10 uA into the NMOS
bias diode} 3590 -230 0 0 0.2 0.2 {}
T {NMOS bias diode, low
overdrive} 3590 130 0 0 0.2 0.2 {}
