v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/schematics/preamp_drivers.py; change the device table there and run make schematics.} -400 -680 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=ph1}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ph2}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=bias_pulse}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=hold}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=pass}
C {opin.sym} -400 -460 0 0 {name=p8 lab=en1}
C {opin.sym} -400 -440 0 0 {name=p9 lab=en1_n}
C {opin.sym} -400 -420 0 0 {name=p10 lab=en2}
C {opin.sym} -400 -400 0 0 {name=p11 lab=en2_n}
C {opin.sym} -400 -380 0 0 {name=p12 lab=rb_en}
C {opin.sym} -400 -360 0 0 {name=p13 lab=pass_on}
C {opin.sym} -400 -340 0 0 {name=p14 lab=pass_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNPH1A L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ph1_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input buffer} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPPH1A L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=ph1_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ph1}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {twice the nMOS width for equal edges} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNPH1B L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=p1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ph1_n}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {logic inverter, near minimum} 840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPPH1B L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=p1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ph1_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {twice the nMOS width for equal edges} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNDL1A L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=d1a}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=p1}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {delay: 0.69 R C plus two gates, 3 to 8 ns} 1640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPDL1A L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=d1a}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=p1}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {twice the nMOS width for equal edges} 2040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RDL1 W=0.35 L=38 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 lab=d1a}
C {lab_pin.sym} 2400 30 0 0 {name=l26 lab=d1b}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=VSS}
T {43 kOhm} 2440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CDL1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l28 lab=d1b}
C {lab_pin.sym} 2800 30 0 0 {name=l29 lab=VSS}
T {0.13 pF} 2840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNDL1B L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l30 lab=p1d}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=d1b}
C {lab_pin.sym} 20 330 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l33 lab=VSS}
T {logic inverter, near minimum} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPDL1B L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l34 lab=p1d}
C {lab_pin.sym} 380 300 0 0 {name=l35 lab=d1b}
C {lab_pin.sym} 420 270 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l37 lab=VDD}
T {twice the nMOS width for equal edges} 440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNEN1A L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l38 lab=en1_x}
C {lab_pin.sym} 780 300 0 0 {name=l39 lab=p1}
C {lab_pin.sym} 820 330 0 1 {name=l40 lab=xen1}
C {lab_pin.sym} 820 300 0 1 {name=l41 lab=VSS}
T {closes after the delay, opens at once} 840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNEN1B L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l42 lab=xen1}
C {lab_pin.sym} 1180 300 0 0 {name=l43 lab=p1d}
C {lab_pin.sym} 1220 330 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l45 lab=VSS}
T {series nMOS of the NAND} 1240 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPEN1A L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l46 lab=en1_x}
C {lab_pin.sym} 1580 300 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 1620 270 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1620 300 0 1 {name=l49 lab=VDD}
T {NAND pull-up, 1 um} 1640 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPEN1B L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l50 lab=en1_x}
C {lab_pin.sym} 1980 300 0 0 {name=l51 lab=p1d}
C {lab_pin.sym} 2020 270 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2020 300 0 1 {name=l53 lab=VDD}
T {NAND pull-up, 1 um} 2040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNED1A L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l54 lab=en1}
C {lab_pin.sym} 2380 300 0 0 {name=l55 lab=en1_x}
C {lab_pin.sym} 2420 330 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l57 lab=VSS}
T {drives the nMOS gates} 2440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPED1A L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l58 lab=en1}
C {lab_pin.sym} 2780 300 0 0 {name=l59 lab=en1_x}
C {lab_pin.sym} 2820 270 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 2820 300 0 1 {name=l61 lab=VDD}
T {twice the nMOS width for equal edges} 2840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNED1B L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l62 lab=en1_n}
C {lab_pin.sym} -20 600 0 0 {name=l63 lab=en1}
C {lab_pin.sym} 20 630 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l65 lab=VSS}
T {drives the pMOS gates} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPED1B L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l66 lab=en1_n}
C {lab_pin.sym} 380 600 0 0 {name=l67 lab=en1}
C {lab_pin.sym} 420 570 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l69 lab=VDD}
T {twice the nMOS width for equal edges} 440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNPH2A L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l70 lab=ph2_n}
C {lab_pin.sym} 780 600 0 0 {name=l71 lab=ph2}
C {lab_pin.sym} 820 630 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l73 lab=VSS}
T {input buffer} 840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPPH2A L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l74 lab=ph2_n}
C {lab_pin.sym} 1180 600 0 0 {name=l75 lab=ph2}
C {lab_pin.sym} 1220 570 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l77 lab=VDD}
T {twice the nMOS width for equal edges} 1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNPH2B L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l78 lab=p2}
C {lab_pin.sym} 1580 600 0 0 {name=l79 lab=ph2_n}
C {lab_pin.sym} 1620 630 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l81 lab=VSS}
T {logic inverter, near minimum} 1640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPPH2B L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l82 lab=p2}
C {lab_pin.sym} 1980 600 0 0 {name=l83 lab=ph2_n}
C {lab_pin.sym} 2020 570 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 2020 600 0 1 {name=l85 lab=VDD}
T {twice the nMOS width for equal edges} 2040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MNDL2A L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l86 lab=d2a}
C {lab_pin.sym} 2380 600 0 0 {name=l87 lab=p2}
C {lab_pin.sym} 2420 630 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 2420 600 0 1 {name=l89 lab=VSS}
T {delay: 0.69 R C plus two gates, 3 to 8 ns} 2440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MPDL2A L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=l90 lab=d2a}
C {lab_pin.sym} 2780 600 0 0 {name=l91 lab=p2}
C {lab_pin.sym} 2820 570 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 2820 600 0 1 {name=l93 lab=VDD}
T {twice the nMOS width for equal edges} 2840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RDL2 W=0.35 L=38 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l94 lab=d2a}
C {lab_pin.sym} 0 930 0 0 {name=l95 lab=d2b}
C {lab_pin.sym} -20 900 0 0 {name=l96 lab=VSS}
T {43 kOhm} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CDL2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l97 lab=d2b}
C {lab_pin.sym} 400 930 0 0 {name=l98 lab=VSS}
T {0.13 pF} 440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNDL2B L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l99 lab=p2d}
C {lab_pin.sym} 780 900 0 0 {name=l100 lab=d2b}
C {lab_pin.sym} 820 930 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l102 lab=VSS}
T {logic inverter, near minimum} 840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPDL2B L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l103 lab=p2d}
C {lab_pin.sym} 1180 900 0 0 {name=l104 lab=d2b}
C {lab_pin.sym} 1220 870 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l106 lab=VDD}
T {twice the nMOS width for equal edges} 1240 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNEN2A L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l107 lab=en2_x}
C {lab_pin.sym} 1580 900 0 0 {name=l108 lab=p2}
C {lab_pin.sym} 1620 930 0 1 {name=l109 lab=xen2}
C {lab_pin.sym} 1620 900 0 1 {name=l110 lab=VSS}
T {closes after the delay, opens at once} 1640 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNEN2B L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l111 lab=xen2}
C {lab_pin.sym} 1980 900 0 0 {name=l112 lab=p2d}
C {lab_pin.sym} 2020 930 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=l114 lab=VSS}
T {series nMOS of the NAND} 2040 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MPEN2A L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l115 lab=en2_x}
C {lab_pin.sym} 2380 900 0 0 {name=l116 lab=p2}
C {lab_pin.sym} 2420 870 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2420 900 0 1 {name=l118 lab=VDD}
T {NAND pull-up, 1 um} 2440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MPEN2B L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l119 lab=en2_x}
C {lab_pin.sym} 2780 900 0 0 {name=l120 lab=p2d}
C {lab_pin.sym} 2820 870 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2820 900 0 1 {name=l122 lab=VDD}
T {NAND pull-up, 1 um} 2840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNED2A L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l123 lab=en2}
C {lab_pin.sym} -20 1200 0 0 {name=l124 lab=en2_x}
C {lab_pin.sym} 20 1230 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l126 lab=VSS}
T {drives the nMOS gates} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPED2A L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l127 lab=en2}
C {lab_pin.sym} 380 1200 0 0 {name=l128 lab=en2_x}
C {lab_pin.sym} 420 1170 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 420 1200 0 1 {name=l130 lab=VDD}
T {twice the nMOS width for equal edges} 440 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNED2B L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l131 lab=en2_n}
C {lab_pin.sym} 780 1200 0 0 {name=l132 lab=en2}
C {lab_pin.sym} 820 1230 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l134 lab=VSS}
T {drives the pMOS gates} 840 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPED2B L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l135 lab=en2_n}
C {lab_pin.sym} 1180 1200 0 0 {name=l136 lab=en2}
C {lab_pin.sym} 1220 1170 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1220 1200 0 1 {name=l138 lab=VDD}
T {twice the nMOS width for equal edges} 1240 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNBPA L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l139 lab=bp_n}
C {lab_pin.sym} 1580 1200 0 0 {name=l140 lab=bias_pulse}
C {lab_pin.sym} 1620 1230 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l142 lab=VSS}
T {input buffer} 1640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPBPA L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l143 lab=bp_n}
C {lab_pin.sym} 1980 1200 0 0 {name=l144 lab=bias_pulse}
C {lab_pin.sym} 2020 1170 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2020 1200 0 1 {name=l146 lab=VDD}
T {twice the nMOS width for equal edges} 2040 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MNBPB L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l147 lab=bp_early}
C {lab_pin.sym} 2380 1200 0 0 {name=l148 lab=bp_n}
C {lab_pin.sym} 2420 1230 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2420 1200 0 1 {name=l150 lab=VSS}
T {logic inverter, near minimum} 2440 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MPBPB L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l151 lab=bp_early}
C {lab_pin.sym} 2780 1200 0 0 {name=l152 lab=bp_n}
C {lab_pin.sym} 2820 1170 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 2820 1200 0 1 {name=l154 lab=VDD}
T {twice the nMOS width for equal edges} 2840 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNBPW1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l155 lab=w1}
C {lab_pin.sym} -20 1500 0 0 {name=l156 lab=bp_early}
C {lab_pin.sym} 20 1530 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l158 lab=VSS}
T {delay: 0.69 R C, about 45 ns} 40 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPBPW1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l159 lab=w1}
C {lab_pin.sym} 380 1500 0 0 {name=l160 lab=bp_early}
C {lab_pin.sym} 420 1470 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 420 1500 0 1 {name=l162 lab=VDD}
T {twice the nMOS width for equal edges} 440 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 1500 0 0 {name=RPW W=0.35 L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1470 0 0 {name=l163 lab=w1}
C {lab_pin.sym} 800 1530 0 0 {name=l164 lab=w2}
C {lab_pin.sym} 780 1500 0 0 {name=l165 lab=VSS}
T {125 kOhm with 0.5 pF} 840 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CPW model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l166 lab=w2}
C {lab_pin.sym} 1200 1530 0 0 {name=l167 lab=VSS}
T {0.5 pF} 1240 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MNBPW2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l168 lab=bp}
C {lab_pin.sym} 1580 1500 0 0 {name=l169 lab=w2}
C {lab_pin.sym} 1620 1530 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=l171 lab=VSS}
T {squares the RC edge} 1640 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=MPBPW2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l172 lab=bp}
C {lab_pin.sym} 1980 1500 0 0 {name=l173 lab=w2}
C {lab_pin.sym} 2020 1470 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 2020 1500 0 1 {name=l175 lab=VDD}
T {twice the nMOS width for equal edges} 2040 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MNBPD1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l176 lab=q1}
C {lab_pin.sym} 2380 1500 0 0 {name=l177 lab=bp}
C {lab_pin.sym} 2420 1530 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 2420 1500 0 1 {name=l179 lab=VSS}
T {pulse delay about 2 ns} 2440 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=MPBPD1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l180 lab=q1}
C {lab_pin.sym} 2780 1500 0 0 {name=l181 lab=bp}
C {lab_pin.sym} 2820 1470 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 2820 1500 0 1 {name=l183 lab=VDD}
T {twice the nMOS width for equal edges} 2840 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RPD W=0.35 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l184 lab=q1}
C {lab_pin.sym} 0 1830 0 0 {name=l185 lab=q2}
C {lab_pin.sym} -20 1800 0 0 {name=l186 lab=VSS}
T {21 kOhm with 0.1 pF} 40 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=CPD model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l187 lab=q2}
C {lab_pin.sym} 400 1830 0 0 {name=l188 lab=VSS}
T {0.1 pF} 440 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MNBPD2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l189 lab=q3}
C {lab_pin.sym} 780 1800 0 0 {name=l190 lab=q2}
C {lab_pin.sym} 820 1830 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l192 lab=VSS}
T {logic inverter, near minimum} 840 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPBPD2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l193 lab=q3}
C {lab_pin.sym} 1180 1800 0 0 {name=l194 lab=q2}
C {lab_pin.sym} 1220 1770 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1220 1800 0 1 {name=l196 lab=VDD}
T {twice the nMOS width for equal edges} 1240 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MNBPD3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l197 lab=q4}
C {lab_pin.sym} 1580 1800 0 0 {name=l198 lab=q3}
C {lab_pin.sym} 1620 1830 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l200 lab=VSS}
T {logic inverter, near minimum} 1640 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MPBPD3 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l201 lab=q4}
C {lab_pin.sym} 1980 1800 0 0 {name=l202 lab=q3}
C {lab_pin.sym} 2020 1770 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 2020 1800 0 1 {name=l204 lab=VDD}
T {twice the nMOS width for equal edges} 2040 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=MNPLSA L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l205 lab=pulse_n}
C {lab_pin.sym} 2380 1800 0 0 {name=l206 lab=bp}
C {lab_pin.sym} 2420 1830 0 1 {name=l207 lab=xpls}
C {lab_pin.sym} 2420 1800 0 1 {name=l208 lab=VSS}
T {low for t_p after the rising edge} 2440 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=MNPLSB L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l209 lab=xpls}
C {lab_pin.sym} 2780 1800 0 0 {name=l210 lab=q4}
C {lab_pin.sym} 2820 1830 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2820 1800 0 1 {name=l212 lab=VSS}
T {series nMOS of the NAND} 2840 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPPLSA L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l213 lab=pulse_n}
C {lab_pin.sym} -20 2100 0 0 {name=l214 lab=bp}
C {lab_pin.sym} 20 2070 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 20 2100 0 1 {name=l216 lab=VDD}
T {NAND pull-up, 1 um} 40 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MPPLSB L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2130 0 1 {name=l217 lab=pulse_n}
C {lab_pin.sym} 380 2100 0 0 {name=l218 lab=q4}
C {lab_pin.sym} 420 2070 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 420 2100 0 1 {name=l220 lab=VDD}
T {NAND pull-up, 1 um} 440 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MNHLD L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l221 lab=hold_n}
C {lab_pin.sym} 780 2100 0 0 {name=l222 lab=hold}
C {lab_pin.sym} 820 2130 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 820 2100 0 1 {name=l224 lab=VSS}
T {logic inverter, near minimum} 840 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=MPHLD L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l225 lab=hold_n}
C {lab_pin.sym} 1180 2100 0 0 {name=l226 lab=hold}
C {lab_pin.sym} 1220 2070 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 1220 2100 0 1 {name=l228 lab=VDD}
T {twice the nMOS width for equal edges} 1240 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MNRBEA L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l229 lab=rb_en}
C {lab_pin.sym} 1580 2100 0 0 {name=l230 lab=pulse_n}
C {lab_pin.sym} 1620 2130 0 1 {name=l231 lab=xrbe}
C {lab_pin.sym} 1620 2100 0 1 {name=l232 lab=VSS}
T {R_b switch on for the pulse or in hold} 1640 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=MNRBEB L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l233 lab=xrbe}
C {lab_pin.sym} 1980 2100 0 0 {name=l234 lab=hold_n}
C {lab_pin.sym} 2020 2130 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2020 2100 0 1 {name=l236 lab=VSS}
T {series nMOS of the NAND} 2040 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2100 0 0 {name=MPRBEA L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2130 0 1 {name=l237 lab=rb_en}
C {lab_pin.sym} 2380 2100 0 0 {name=l238 lab=pulse_n}
C {lab_pin.sym} 2420 2070 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2420 2100 0 1 {name=l240 lab=VDD}
T {NAND pull-up, 1 um} 2440 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2100 0 0 {name=MPRBEB L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2130 0 1 {name=l241 lab=rb_en}
C {lab_pin.sym} 2780 2100 0 0 {name=l242 lab=hold_n}
C {lab_pin.sym} 2820 2070 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 2820 2100 0 1 {name=l244 lab=VDD}
T {NAND pull-up, 1 um} 2840 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNPSA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l245 lab=pass_n}
C {lab_pin.sym} -20 2400 0 0 {name=l246 lab=pass}
C {lab_pin.sym} 20 2430 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l248 lab=VSS}
T {deadband switch driver} 40 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MPPSA L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2430 0 1 {name=l249 lab=pass_n}
C {lab_pin.sym} 380 2400 0 0 {name=l250 lab=pass}
C {lab_pin.sym} 420 2370 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 420 2400 0 1 {name=l252 lab=VDD}
T {twice the nMOS width for equal edges} 440 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MNPSB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l253 lab=pass_on}
C {lab_pin.sym} 780 2400 0 0 {name=l254 lab=pass_n}
C {lab_pin.sym} 820 2430 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 820 2400 0 1 {name=l256 lab=VSS}
T {logic inverter, near minimum} 840 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MPPSB L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 1 {name=l257 lab=pass_on}
C {lab_pin.sym} 1180 2400 0 0 {name=l258 lab=pass_n}
C {lab_pin.sym} 1220 2370 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1220 2400 0 1 {name=l260 lab=VDD}
T {twice the nMOS width for equal edges} 1240 2440 0 0 0.15 0.15 {}
C {capa.sym} 1600 2400 0 0 {name=CWEN1 m=1 value=30f}
C {lab_pin.sym} 1600 2370 0 0 {name=l261 lab=en1}
C {lab_pin.sym} 1600 2430 0 0 {name=l262 lab=VSS}
T {estimated route into the drawn core} 1640 2440 0 0 0.15 0.15 {}
C {capa.sym} 2000 2400 0 0 {name=CWEN1N m=1 value=30f}
C {lab_pin.sym} 2000 2370 0 0 {name=l263 lab=en1_n}
C {lab_pin.sym} 2000 2430 0 0 {name=l264 lab=VSS}
T {estimated route into the drawn core} 2040 2440 0 0 0.15 0.15 {}
C {capa.sym} 2400 2400 0 0 {name=CWEN2 m=1 value=30f}
C {lab_pin.sym} 2400 2370 0 0 {name=l265 lab=en2}
C {lab_pin.sym} 2400 2430 0 0 {name=l266 lab=VSS}
T {estimated route into the drawn core} 2440 2440 0 0 0.15 0.15 {}
C {capa.sym} 2800 2400 0 0 {name=CWEN2N m=1 value=30f}
C {lab_pin.sym} 2800 2370 0 0 {name=l267 lab=en2_n}
C {lab_pin.sym} 2800 2430 0 0 {name=l268 lab=VSS}
T {estimated route into the drawn core} 2840 2440 0 0 0.15 0.15 {}
C {capa.sym} 0 2700 0 0 {name=CWRBEN m=1 value=30f}
C {lab_pin.sym} 0 2670 0 0 {name=l269 lab=rb_en}
C {lab_pin.sym} 0 2730 0 0 {name=l270 lab=VSS}
T {estimated route into the drawn core} 40 2740 0 0 0.15 0.15 {}
C {capa.sym} 400 2700 0 0 {name=CWPASSON m=1 value=30f}
C {lab_pin.sym} 400 2670 0 0 {name=l271 lab=pass_on}
C {lab_pin.sym} 400 2730 0 0 {name=l272 lab=VSS}
T {estimated route into the drawn core} 440 2740 0 0 0.15 0.15 {}
C {capa.sym} 800 2700 0 0 {name=CWPASSN m=1 value=30f}
C {lab_pin.sym} 800 2670 0 0 {name=l273 lab=pass_n}
C {lab_pin.sym} 800 2730 0 0 {name=l274 lab=VSS}
T {estimated route into the drawn core} 840 2740 0 0 0.15 0.15 {}
