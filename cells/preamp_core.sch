v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2100 0 0 0 {name=p3 lab=S1}
C {ipin.sym} -2100 900 0 0 {name=p4 lab=S8}
C {ipin.sym} -2400 -480 0 1 {name=p5 lab=en1}
C {ipin.sym} -2400 -450 0 1 {name=p6 lab=en1_n}
C {ipin.sym} -2400 -420 0 1 {name=p7 lab=en2}
C {ipin.sym} -2400 -390 0 1 {name=p8 lab=en2_n}
C {ipin.sym} -2400 -360 0 1 {name=p9 lab=eq}
C {ipin.sym} -2400 -330 0 1 {name=p10 lab=eq_n}
C {ipin.sym} -2400 -300 0 1 {name=p11 lab=rb_en}
C {ipin.sym} -2400 -270 0 1 {name=p12 lab=pass_on}
C {ipin.sym} -2400 -240 0 1 {name=p13 lab=pass_n}
C {iopin.sym} -2400 -540 0 0 {name=p14 lab=ibias}
C {ipin.sym} -2400 -510 0 1 {name=p15 lab=vcm_pre}
C {opin.sym} 5000 -100 0 0 {name=p16 lab=OUTP_PRE}
C {opin.sym} 5000 300 0 0 {name=p17 lab=OUTN_PRE}
C {sky130_fd_pr/pfet_01v8.sym} -560 -170 0 1 {name=MPBIAS L=1.0 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -260 -170 0 0 {name=MPTAIL L=1.0 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -170 0 0 {name=MPSRCP L=1.0 W=300 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -170 0 0 {name=MPSRCN L=1.0 W=300 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1970 -170 0 0 {name=MPCMT1 L=1.0 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2570 -170 0 0 {name=MPCMT2 L=1.0 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 0 0 0 {name=MPINP L=1.5 W=90 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPINN L=1.5 W=90 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 280 0 0 {name=MNLDP L=1.0 W=12.0 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MNLDN L=1.0 W=12.0 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 280 0 0 {name=MN2P L=0.75 W=72.0 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 280 0 0 {name=MN2N L=0.75 W=72.0 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 510 200 3 0 {name=CCP model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 40 3 0 {name=CCN model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 610 200 3 0 {name=RZP W=1.41 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1210 40 3 0 {name=RZN W=1.41 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -650 90 0 0 {name=MNCLP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 110 0 1 {name=MNCLN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 0 0 0 {name=MPCMSP L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MPCMRP L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 0 0 0 {name=MPCMSN L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MPCMRN L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1850 310 0 0 {name=MNCMD L=1.0 W=8.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 310 0 0 {name=MNCMR L=1.0 W=8.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1800 -20 3 1 {name=MNCH1P L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1800 150 1 1 {name=MPCH1P L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1800 880 3 1 {name=MNCH1N L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1800 1050 1 1 {name=MPCH1N L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1800 280 3 1 {name=MNCH2P L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1800 450 1 1 {name=MPCH2P L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1800 580 3 1 {name=MNCH2N L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1800 750 1 1 {name=MPCH2N L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 360 3 1 {name=MNEQ L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1500 530 1 1 {name=MPEQ L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -150 3 0 {name=CINP1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -50 3 0 {name=CINP2 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 50 3 0 {name=CINP3 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 150 3 0 {name=CINP4 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 450 3 0 {name=CINN1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 550 3 0 {name=CINN2 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 650 3 0 {name=CINN3 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 750 3 0 {name=CINN4 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -60 2 0 {name=CFBP model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 660 0 0 {name=CFBN model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1950 1240 0 0 {name=CDUM1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1850 1240 0 0 {name=CDUM2 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1750 1240 0 0 {name=CDUM3 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1650 1240 0 0 {name=CDUM4 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1550 1240 0 0 {name=CDUM5 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1450 1240 0 0 {name=CDUM6 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1350 1240 0 0 {name=CDUM7 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1250 1240 0 0 {name=CDUM8 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1150 1240 0 0 {name=CDUM9 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1050 1240 0 0 {name=CDUM10 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -950 1240 0 0 {name=CDUM11 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 1240 0 0 {name=CDUM12 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 1240 0 0 {name=CDUM13 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 1240 0 0 {name=CDUM14 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -550 1240 0 0 {name=CDUM15 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 1240 0 0 {name=CDUM16 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 1240 0 0 {name=CDUM17 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 1240 0 0 {name=CDUM18 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3150 -100 3 0 {name=RBP1 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3260 -100 3 0 {name=RBP2 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3370 -100 3 0 {name=RBP3 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3480 -100 3 0 {name=RBP4 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3590 -100 3 0 {name=RBP5 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3700 -100 3 0 {name=RBP6 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3810 -100 3 0 {name=RBP7 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3920 -100 3 0 {name=RBP8 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4030 -100 3 0 {name=RBP9 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4140 -100 3 0 {name=RBP10 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3150 300 3 0 {name=RBN1 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3260 300 3 0 {name=RBN2 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3370 300 3 0 {name=RBN3 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3480 300 3 0 {name=RBN4 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3590 300 3 0 {name=RBN5 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3700 300 3 0 {name=RBN6 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3810 300 3 0 {name=RBN7 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3920 300 3 0 {name=RBN8 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4030 300 3 0 {name=RBN9 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4140 300 3 0 {name=RBN10 W=0.35 L=67.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 4330 -120 1 0 {name=MNRBP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4330 280 1 0 {name=MNRBN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4850 -120 3 1 {name=MNDBP L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4850 50 1 1 {name=MPDBP L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4850 280 3 1 {name=MNDBN L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4850 450 1 1 {name=MPDBN L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -1830 0 -1860 0 {lab=S1}
N -1860 0 -1860 130 {lab=S1}
N -1860 130 -1830 130 {lab=S1}
N -1770 0 -1740 0 {lab=cinp}
N -1740 0 -1740 130 {lab=cinp}
N -1740 130 -1770 130 {lab=cinp}
N -1800 0 -1800 30 {lab=VSS}
N -1800 130 -1800 100 {lab=VDD}
N -1800 -40 -1800 -60 {lab=en1}
N -1800 170 -1800 190 {lab=en1_n}
N -1830 300 -1860 300 {lab=S8}
N -1860 300 -1860 430 {lab=S8}
N -1860 430 -1830 430 {lab=S8}
N -1770 300 -1740 300 {lab=cinp}
N -1740 300 -1740 430 {lab=cinp}
N -1740 430 -1770 430 {lab=cinp}
N -1800 300 -1800 330 {lab=VSS}
N -1800 430 -1800 400 {lab=VDD}
N -1800 260 -1800 240 {lab=en2}
N -1800 470 -1800 490 {lab=en2_n}
N -1830 600 -1860 600 {lab=S1}
N -1860 600 -1860 730 {lab=S1}
N -1860 730 -1830 730 {lab=S1}
N -1770 600 -1740 600 {lab=cinn}
N -1740 600 -1740 730 {lab=cinn}
N -1740 730 -1770 730 {lab=cinn}
N -1800 600 -1800 630 {lab=VSS}
N -1800 730 -1800 700 {lab=VDD}
N -1800 560 -1800 540 {lab=en2}
N -1800 770 -1800 790 {lab=en2_n}
N -1830 900 -1860 900 {lab=S8}
N -1860 900 -1860 1030 {lab=S8}
N -1860 1030 -1830 1030 {lab=S8}
N -1770 900 -1740 900 {lab=cinn}
N -1740 900 -1740 1030 {lab=cinn}
N -1740 1030 -1770 1030 {lab=cinn}
N -1800 900 -1800 930 {lab=VSS}
N -1800 1030 -1800 1000 {lab=VDD}
N -1800 860 -1800 840 {lab=en1}
N -1800 1070 -1800 1090 {lab=en1_n}
N -1860 0 -1950 0 {lab=S1}
N -1950 0 -1950 600 {lab=S1}
N -1950 600 -1860 600 {lab=S1}
N -1860 300 -1990 300 {lab=S8}
N -1990 300 -1990 900 {lab=S8}
N -1990 900 -1860 900 {lab=S8}
N -2100 0 -1950 0 {lab=S1}
N -2100 900 -1990 900 {lab=S8}
N -1740 0 -1650 0 {lab=cinp}
N -1650 0 -1650 380 {lab=cinp}
N -1740 300 -1650 300 {lab=cinp}
N -1740 600 -1650 600 {lab=cinn}
N -1650 600 -1650 900 {lab=cinn}
N -1650 900 -1740 900 {lab=cinn}
N -1530 380 -1560 380 {lab=cinp}
N -1560 380 -1560 510 {lab=cinp}
N -1560 510 -1530 510 {lab=cinp}
N -1470 380 -1440 380 {lab=cinn}
N -1440 380 -1440 510 {lab=cinn}
N -1440 510 -1470 510 {lab=cinn}
N -1500 380 -1500 410 {lab=VSS}
N -1500 510 -1500 480 {lab=VDD}
N -1500 340 -1500 320 {lab=eq}
N -1500 550 -1500 570 {lab=eq_n}
N -1650 380 -1560 380 {lab=cinp}
N -1440 380 -1400 380 {lab=cinn}
N -1400 380 -1400 600 {lab=cinn}
N -1400 600 -1650 600 {lab=cinn}
N -1180 -150 -1130 -150 {lab=cinp}
N -1070 -150 -1020 -150 {lab=vgp}
N -1180 -50 -1130 -50 {lab=cinp}
N -1070 -50 -1020 -50 {lab=vgp}
N -1180 50 -1130 50 {lab=cinp}
N -1070 50 -1020 50 {lab=vgp}
N -1180 150 -1130 150 {lab=cinp}
N -1070 150 -1020 150 {lab=vgp}
N -1180 -150 -1180 150 {lab=cinp}
N -1020 -150 -1020 150 {lab=vgp}
N -1180 450 -1130 450 {lab=cinn}
N -1070 450 -1020 450 {lab=vgn}
N -1180 550 -1130 550 {lab=cinn}
N -1070 550 -1020 550 {lab=vgn}
N -1180 650 -1130 650 {lab=cinn}
N -1070 650 -1020 650 {lab=vgn}
N -1180 750 -1130 750 {lab=cinn}
N -1070 750 -1020 750 {lab=vgn}
N -1180 450 -1180 750 {lab=cinn}
N -1020 450 -1020 750 {lab=vgn}
N -1650 0 -1180 0 {lab=cinp}
N -1400 600 -1180 600 {lab=cinn}
N -900 -30 -900 0 {lab=vgp}
N -900 -90 -900 -120 {lab=outn}
N -900 630 -900 600 {lab=vgn}
N -900 690 -900 720 {lab=outp}
N -1020 0 -520 0 {lab=vgp}
N -1020 600 -800 600 {lab=vgn}
N -1950 1210 -1950 1180 {lab=VSS}
N -1950 1270 -1950 1300 {lab=VSS}
N -1850 1210 -1850 1180 {lab=VSS}
N -1850 1270 -1850 1300 {lab=VSS}
N -1750 1210 -1750 1180 {lab=VSS}
N -1750 1270 -1750 1300 {lab=VSS}
N -1650 1210 -1650 1180 {lab=VSS}
N -1650 1270 -1650 1300 {lab=VSS}
N -1550 1210 -1550 1180 {lab=VSS}
N -1550 1270 -1550 1300 {lab=VSS}
N -1450 1210 -1450 1180 {lab=VSS}
N -1450 1270 -1450 1300 {lab=VSS}
N -1350 1210 -1350 1180 {lab=VSS}
N -1350 1270 -1350 1300 {lab=VSS}
N -1250 1210 -1250 1180 {lab=VSS}
N -1250 1270 -1250 1300 {lab=VSS}
N -1150 1210 -1150 1180 {lab=VSS}
N -1150 1270 -1150 1300 {lab=VSS}
N -1050 1210 -1050 1180 {lab=VSS}
N -1050 1270 -1050 1300 {lab=VSS}
N -950 1210 -950 1180 {lab=VSS}
N -950 1270 -950 1300 {lab=VSS}
N -850 1210 -850 1180 {lab=VSS}
N -850 1270 -850 1300 {lab=VSS}
N -750 1210 -750 1180 {lab=VSS}
N -750 1270 -750 1300 {lab=VSS}
N -650 1210 -650 1180 {lab=VSS}
N -650 1270 -650 1300 {lab=VSS}
N -550 1210 -550 1180 {lab=VSS}
N -550 1270 -550 1300 {lab=VSS}
N -450 1210 -450 1180 {lab=VSS}
N -450 1270 -450 1300 {lab=VSS}
N -350 1210 -350 1180 {lab=VSS}
N -350 1270 -350 1300 {lab=VSS}
N -250 1210 -250 1180 {lab=VSS}
N -250 1270 -250 1300 {lab=VSS}
N -2000 1180 -250 1180 {lab=VSS}
N -2000 1300 -250 1300 {lab=VSS}
N -2000 1180 -2000 1300 {lab=VSS}
N -580 -170 -580 -200 {lab=VDD}
N -580 -200 -580 -300 {lab=VDD}
N -240 -170 -240 -200 {lab=VDD}
N -240 -200 -240 -300 {lab=VDD}
N -540 -170 -280 -170 {lab=ibias}
N -500 -170 -500 -110 {lab=ibias}
N -500 -110 -580 -110 {lab=ibias}
N -580 -140 -580 -40 {lab=ibias}
N -240 -140 -240 -70 {lab=tail}
N -480 -30 -480 -70 {lab=tail}
N -480 -70 20 -70 {lab=tail}
N 20 -70 20 -30 {lab=tail}
N -480 30 -480 250 {lab=x1p}
N 20 30 20 250 {lab=x1n}
N -520 280 -540 280 {lab=vcmfb}
N -540 280 -540 340 {lab=vcmfb}
N -540 340 -60 340 {lab=vcmfb}
N -60 340 -60 280 {lab=vcmfb}
N -60 280 -20 280 {lab=vcmfb}
N -480 280 -480 310 {lab=VSS}
N -480 310 -480 480 {lab=VSS}
N 20 280 20 310 {lab=VSS}
N 20 310 20 480 {lab=VSS}
N -690 0 -690 90 {lab=vgp}
N -690 90 -670 90 {lab=vgp}
N -630 120 -630 130 {lab=x1p}
N -630 130 -480 130 {lab=x1p}
N 160 140 20 140 {lab=x1n}
N 160 110 120 110 {lab=VSS}
N 720 -170 720 -200 {lab=VDD}
N 720 280 720 310 {lab=VSS}
N 720 -200 720 -300 {lab=VDD}
N 720 310 720 480 {lab=VSS}
N 720 -140 720 250 {lab=outp}
N -480 200 450 200 {lab=x1p}
N 450 200 480 200 {lab=x1p}
N 540 200 580 200 {lab=zp}
N 640 200 720 200 {lab=outp}
N 450 200 450 400 {lab=x1p}
N 450 400 650 400 {lab=x1p}
N 650 400 650 280 {lab=x1p}
N 650 280 680 280 {lab=x1p}
N 1320 -170 1320 -200 {lab=VDD}
N 1320 280 1320 310 {lab=VSS}
N 1320 -200 1320 -300 {lab=VDD}
N 1320 310 1320 480 {lab=VSS}
N 1320 -140 1320 250 {lab=outn}
N 20 40 1050 40 {lab=x1n}
N 1050 40 1080 40 {lab=x1n}
N 1140 40 1180 40 {lab=zn}
N 1240 40 1320 40 {lab=outn}
N 1050 40 1050 400 {lab=x1n}
N 1050 400 1250 400 {lab=x1n}
N 1250 400 1250 280 {lab=x1n}
N 1250 280 1280 280 {lab=x1n}
N 1990 -170 1990 -200 {lab=VDD}
N 1990 -200 1990 -300 {lab=VDD}
N 1990 -140 1990 -70 {lab=cmt1}
N 1870 -30 1870 -70 {lab=cmt1}
N 1870 -70 2120 -70 {lab=cmt1}
N 2120 -70 2120 -30 {lab=cmt1}
N 1870 0 1930 0 {lab=VDD}
N 2120 0 2180 0 {lab=VDD}
N 2590 -170 2590 -200 {lab=VDD}
N 2590 -200 2590 -300 {lab=VDD}
N 2590 -140 2590 -70 {lab=cmt2}
N 2470 -30 2470 -70 {lab=cmt2}
N 2470 -70 2720 -70 {lab=cmt2}
N 2720 -70 2720 -30 {lab=cmt2}
N 2470 0 2530 0 {lab=VDD}
N 2720 0 2780 0 {lab=VDD}
N 1870 30 1870 150 {lab=vcmfb}
N 1870 150 2470 150 {lab=vcmfb}
N 2470 150 2470 30 {lab=vcmfb}
N 2120 30 2120 200 {lab=cmref}
N 2120 200 2720 200 {lab=cmref}
N 2720 200 2720 30 {lab=cmref}
N 1870 150 1870 280 {lab=vcmfb}
N 1830 310 1810 310 {lab=vcmfb}
N 1810 310 1810 240 {lab=vcmfb}
N 1810 240 1870 240 {lab=vcmfb}
N 2720 200 2720 280 {lab=cmref}
N 2680 310 2660 310 {lab=cmref}
N 2660 310 2660 250 {lab=cmref}
N 2660 250 2720 250 {lab=cmref}
N 1870 310 1870 340 {lab=VSS}
N 1870 340 1870 480 {lab=VSS}
N 2720 310 2720 340 {lab=VSS}
N 2720 340 2720 480 {lab=VSS}
N -600 -300 2720 -300 {lab=VDD}
N -600 480 2720 480 {lab=VSS}
N 3180 -100 3230 -100 {lab=rbp_1}
N 3290 -100 3340 -100 {lab=rbp_2}
N 3400 -100 3450 -100 {lab=rbp_3}
N 3510 -100 3560 -100 {lab=rbp_4}
N 3620 -100 3670 -100 {lab=rbp_5}
N 3730 -100 3780 -100 {lab=rbp_6}
N 3840 -100 3890 -100 {lab=rbp_7}
N 3950 -100 4000 -100 {lab=rbp_8}
N 4060 -100 4110 -100 {lab=rbp_9}
N 3120 -100 3070 -100 {lab=vgp}
N 4170 -100 4300 -100 {lab=rbp}
N 4360 -100 4430 -100 {lab=outn}
N 3180 300 3230 300 {lab=rbn_1}
N 3290 300 3340 300 {lab=rbn_2}
N 3400 300 3450 300 {lab=rbn_3}
N 3510 300 3560 300 {lab=rbn_4}
N 3620 300 3670 300 {lab=rbn_5}
N 3730 300 3780 300 {lab=rbn_6}
N 3840 300 3890 300 {lab=rbn_7}
N 3950 300 4000 300 {lab=rbn_8}
N 4060 300 4110 300 {lab=rbn_9}
N 3120 300 3070 300 {lab=vgn}
N 4170 300 4300 300 {lab=rbn}
N 4360 300 4430 300 {lab=outp}
N 4820 -100 4790 -100 {lab=outp}
N 4790 -100 4790 30 {lab=outp}
N 4790 30 4820 30 {lab=outp}
N 4880 -100 4910 -100 {lab=OUTP_PRE}
N 4910 -100 4910 30 {lab=OUTP_PRE}
N 4910 30 4880 30 {lab=OUTP_PRE}
N 4850 -100 4850 -70 {lab=VSS}
N 4850 30 4850 0 {lab=VDD}
N 4850 -140 4850 -160 {lab=pass_on}
N 4850 70 4850 90 {lab=pass_n}
N 4730 -100 4790 -100 {lab=outp}
N 4910 -100 5000 -100 {lab=OUTP_PRE}
N 4820 300 4790 300 {lab=outn}
N 4790 300 4790 430 {lab=outn}
N 4790 430 4820 430 {lab=outn}
N 4880 300 4910 300 {lab=OUTN_PRE}
N 4910 300 4910 430 {lab=OUTN_PRE}
N 4910 430 4880 430 {lab=OUTN_PRE}
N 4850 300 4850 330 {lab=VSS}
N 4850 430 4850 400 {lab=VDD}
N 4850 260 4850 240 {lab=pass_on}
N 4850 470 4850 490 {lab=pass_n}
N 4730 300 4790 300 {lab=outn}
N 4910 300 5000 300 {lab=OUTN_PRE}
N -480 0 -380 0 {lab=VDD}
N 20 0 120 0 {lab=VDD}
N -630 60 -630 40 {lab=VDD}
N -630 90 -530 90 {lab=VSS}
N 160 80 160 60 {lab=VDD}
C {lab_pin.sym} -1800 30 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1800 100 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1800 -60 0 0 {name=l3 sig_type=std_logic lab=en1}
C {lab_pin.sym} -1800 190 0 0 {name=l4 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} -1800 330 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1800 400 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1800 240 0 0 {name=l7 sig_type=std_logic lab=en2}
C {lab_pin.sym} -1800 490 0 0 {name=l8 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} -1800 630 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1800 700 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1800 540 0 0 {name=l11 sig_type=std_logic lab=en2}
C {lab_pin.sym} -1800 790 0 0 {name=l12 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} -1800 930 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1800 1000 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1800 840 0 0 {name=l15 sig_type=std_logic lab=en1}
C {lab_pin.sym} -1800 1090 0 0 {name=l16 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} -1500 410 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1500 480 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1500 320 0 0 {name=l19 sig_type=std_logic lab=eq}
C {lab_pin.sym} -1500 570 0 0 {name=l20 sig_type=std_logic lab=eq_n}
C {lab_pin.sym} -1650 100 0 1 {name=l21 sig_type=std_logic lab=cinp}
C {lab_pin.sym} -1400 500 0 1 {name=l22 sig_type=std_logic lab=cinn}
C {lab_pin.sym} -900 -120 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} -900 720 0 1 {name=l24 sig_type=std_logic lab=outp}
C {lab_pin.sym} -800 600 0 1 {name=l25 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -960 0 0 1 {name=l26 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -2000 1240 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -40 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -100 -70 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l30 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -300 340 0 1 {name=l31 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 120 110 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 110 0 1 {name=l33 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -480 200 0 0 {name=l34 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 20 40 0 1 {name=l35 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 610 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 200 0 1 {name=l37 sig_type=std_logic lab=zp}
C {lab_pin.sym} 720 100 0 1 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 -170 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1210 60 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 40 0 1 {name=l41 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1320 100 0 1 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 -170 0 0 {name=l43 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2050 -70 0 1 {name=l44 sig_type=std_logic lab=cmt1}
C {lab_pin.sym} 1930 0 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1830 0 0 0 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 0 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l48 sig_type=std_logic lab=vcm_pre}
C {lab_pin.sym} 2650 -70 0 1 {name=l49 sig_type=std_logic lab=cmt2}
C {lab_pin.sym} 2530 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2430 0 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2780 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l53 sig_type=std_logic lab=vcm_pre}
C {lab_pin.sym} 2270 150 0 1 {name=l54 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2350 200 0 1 {name=l55 sig_type=std_logic lab=cmref}
C {lab_pin.sym} -600 -300 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 480 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3150 -80 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 -80 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3210 -100 0 1 {name=l60 sig_type=std_logic lab=rbp_1}
C {lab_pin.sym} 3370 -80 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -100 0 1 {name=l62 sig_type=std_logic lab=rbp_2}
C {lab_pin.sym} 3480 -80 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3430 -100 0 1 {name=l64 sig_type=std_logic lab=rbp_3}
C {lab_pin.sym} 3590 -80 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3540 -100 0 1 {name=l66 sig_type=std_logic lab=rbp_4}
C {lab_pin.sym} 3700 -80 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3650 -100 0 1 {name=l68 sig_type=std_logic lab=rbp_5}
C {lab_pin.sym} 3810 -80 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3760 -100 0 1 {name=l70 sig_type=std_logic lab=rbp_6}
C {lab_pin.sym} 3920 -80 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3870 -100 0 1 {name=l72 sig_type=std_logic lab=rbp_7}
C {lab_pin.sym} 4030 -80 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 -100 0 1 {name=l74 sig_type=std_logic lab=rbp_8}
C {lab_pin.sym} 4140 -80 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4090 -100 0 1 {name=l76 sig_type=std_logic lab=rbp_9}
C {lab_pin.sym} 3070 -100 0 0 {name=l77 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 4270 -100 0 1 {name=l78 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 4430 -100 0 1 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4330 -140 0 0 {name=l80 sig_type=std_logic lab=rb_en}
C {lab_pin.sym} 4330 -100 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3150 320 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 320 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3210 300 0 1 {name=l84 sig_type=std_logic lab=rbn_1}
C {lab_pin.sym} 3370 320 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 300 0 1 {name=l86 sig_type=std_logic lab=rbn_2}
C {lab_pin.sym} 3480 320 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3430 300 0 1 {name=l88 sig_type=std_logic lab=rbn_3}
C {lab_pin.sym} 3590 320 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3540 300 0 1 {name=l90 sig_type=std_logic lab=rbn_4}
C {lab_pin.sym} 3700 320 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3650 300 0 1 {name=l92 sig_type=std_logic lab=rbn_5}
C {lab_pin.sym} 3810 320 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3760 300 0 1 {name=l94 sig_type=std_logic lab=rbn_6}
C {lab_pin.sym} 3920 320 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3870 300 0 1 {name=l96 sig_type=std_logic lab=rbn_7}
C {lab_pin.sym} 4030 320 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 300 0 1 {name=l98 sig_type=std_logic lab=rbn_8}
C {lab_pin.sym} 4140 320 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4090 300 0 1 {name=l100 sig_type=std_logic lab=rbn_9}
C {lab_pin.sym} 3070 300 0 0 {name=l101 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 4270 300 0 1 {name=l102 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 4430 300 0 1 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4330 260 0 0 {name=l104 sig_type=std_logic lab=rb_en}
C {lab_pin.sym} 4330 300 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4850 -70 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4850 0 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4850 -160 0 0 {name=l108 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 4850 90 0 0 {name=l109 sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 4730 -100 0 0 {name=l110 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4850 330 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4850 400 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4850 240 0 0 {name=l113 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 4850 490 0 0 {name=l114 sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 4730 300 0 0 {name=l115 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1950 -170 0 0 {name=l116 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2550 -170 0 0 {name=l117 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 0 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -630 40 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -530 90 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 60 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {Preamplifier core: input chopper, capacitive feedback OTA, bias resistor and deadband switches} -2400 -720 0 0 0.6 0.6 {}
T {Input chopper} -2050 -140 0 0 0.45 0.45 {}
T {low-Vt TG: R_on below 1
kOhm at ss_cold, 0.8 to
0.95 V. pMOS half of the
gate, twice the nMOS width} -1710 40 0 0 0.18 0.18 {}
T {phase 2: crossed. pMOS
half of the gate, twice
the nMOS width} -1710 340 0 0 0.18 0.18 {}
T {as MNCH2P. as MPCH2P} -1710 640 0 0 0.18 0.18 {}
T {phase 1: S8 to the
negative side. pMOS half
of the gate, twice the
nMOS width} -1710 940 0 0 0.18 0.18 {}
T {plate short between the phases: half a
chopper switch, Cin/2 settles in about 1
ns. pMOS half of the gate, twice the
nMOS width} -1650 260 0 0 0.18 0.18 {}
T {Capacitor array} -1300 -420 0 0 0.45 0.45 {}
T {Cap array, 10 units of 0.5 pF with dummies around. Row 1: A
B a B A, row 2: B A b A B. A = Cin positive, B = Cin
negative, a = Cfb positive, b = Cfb negative.} -1300 -360 0 0 0.2 0.2 {}
T {Cin and Cfb: top plate to the chopper and to the virtual
ground respectively.} -1300 -300 0 0 0.2 0.2 {}
T {CINP1 to CINP4: Cin unit, one of four
per side. CINP1: 0.5 pF unit (W = L from
2 fF/um2 plus perimeter)} -1280 180 0 0 0.18 0.18 {}
T {CINN1 to CINN4: Cin unit, one of four
per side} -1280 780 0 0 0.18 0.18 {}
T {Cfb, top plate on the
virtual ground} -880 -150 0 0 0.2 0.2 {}
T {as CFBP} -880 700 0 0 0.2 0.2 {}
T {Dummy ring of the capacitor array} -2050 1080 0 0 0.45 0.45 {}
T {CDUM1 to CDUM18: dummy of the ring around the array, both plates on VSS} -2050 1140 0 0 0.2 0.2 {}
T {Bias and first stage} -700 -420 0 0 0.45 0.45 {}
T {diode for the 10 uA
sunk by the bias block} -760 -250 0 0 0.2 0.2 {}
T {6x: 60 uA pair tail} -220 -230 0 0 0.2 0.2 {}
T {low-Vt pair for room
at 0.45 V, well on VDD
keeps it saturated at
ff_hot} -460 30 0 0 0.2 0.2 {}
T {L = 1.5 halves its
output conductance, 30
uA each} 40 30 0 0 0.2 0.2 {}
T {load 30 uA from the CMFB,
three fingers against its
diode's two. Standard Vt: half
the output conductance of low
Vt at the same gate area,
which keeps the CMFB pole high} -460 310 0 0 0.2 0.2 {}
T {as MNLDP} 40 310 0 0 0.2 0.2 {}
T {anti-latch: off at 0.45 V,
lifts x1p if vgp nears VDD and
the pair is cut off} -880 150 0 0 0.2 0.2 {}
T {anti-latch} 220 150 0 0 0.2 0.2 {}
T {Second stage and Miller compensation} 350 -420 0 0 0.45 0.45 {}
T {15x: 150 uA second stage, gm6
sets p2 in the gap state. L =
1 quarters its output
conductance, and the whole
mirror shares that L so the
ratios hold} 740 -240 0 0 0.2 0.2 {}
T {150 uA, L = 0.75:
longer adds gain but
C1 takes the gap-
state margin} 740 310 0 0 0.2 0.2 {}
T {Miller cap about
0.37 pF, GBW about
145 MHz} 450 120 0 0 0.2 0.2 {}
T {1.4 kOhm, above
1/gm6: Miller zero
in the LHP} 570 250 0 0 0.2 0.2 {}
T {as MPSRCP} 1340 -240 0 0 0.2 0.2 {}
T {as MN2P} 1340 310 0 0 0.2 0.2 {}
T {as CCP} 1050 -40 0 0 0.2 0.2 {}
T {as RZP} 1170 90 0 0 0.2 0.2 {}
T {Common-mode feedback} 1750 -420 0 0 0.45 0.45 {}
T {2x: 20 uA per CMFB
pair} 2010 -230 0 0 0.2 0.2 {}
T {long L keeps the DDA
linear over the
output swing, well
on VDD as for the
pair} 1890 30 0 0 0.2 0.2 {}
T {reference side at
vcm_pre} 2140 30 0 0 0.2 0.2 {}
T {2x: 20 uA per CMFB
pair} 2610 -230 0 0 0.2 0.2 {}
T {as MPCMSP} 2490 30 0 0 0.2 0.2 {}
T {as MPCMRP} 2740 30 0 0 0.2 0.2 {}
T {CMFB diode, two fingers
of the load. 20 uA keeps
its pole clear of the CM
crossover} 1890 340 0 0 0.2 0.2 {}
T {dummy diode: same VDS on
both sides of each pair} 2740 340 0 0 0.2 0.2 {}
T {Bias resistor R_b and its switch} 3050 -420 0 0 0.45 0.45 {}
T {R_b 750 kOhm: 12 fF at
each end, R_b C_p
about 9 ns} 3120 -60 0 0 0.2 0.2 {}
T {ten series segments as
drawn, so the bank is
as tall as the cap
array} 3230 -60 0 0 0.2 0.2 {}
T {minimum nMOS on the
output side, least
junction at the
switched end} 4310 -60 0 0 0.2 0.2 {}
T {as RBP1} 3120 340 0 0 0.2 0.2 {}
T {as MNRBP} 4310 340 0 0 0.2 0.2 {}
T {RBP3 to RBP10 and RBN2 to RBN10: R_b segments} 3070 420 0 0 0.2 0.2 {}
T {Deadband switches} 4700 -420 0 0 0.45 0.45 {}
T {deadband switch, R_on 45 to 135 Ohm over
corners and temperature, against 74
kOhm. pMOS half, below threshold at the
0.3 to 0.6 V it carries} 4750 130 0 0 0.18 0.18 {}
T {as MNDBP. as MPDBP} 4750 530 0 0 0.18 0.18 {}
