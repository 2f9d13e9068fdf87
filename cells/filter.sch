v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/schematics/filter.py; change the device table there and run make schematics.} -600 -880 0 0 0.3 0.3 {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=ph1}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=ph2}
C {iopin.sym} -600 -680 0 0 {name=p7 lab=ibias}
C {ipin.sym} -600 -660 0 0 {name=p8 lab=vcm_out}
C {opin.sym} -600 -640 0 0 {name=p9 lab=OUTP}
C {opin.sym} -600 -620 0 0 {name=p10 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1a L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ph1n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {phase buffer} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP1a L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ph1}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=ph1n}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {phase buffer} 540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN1b L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=ph1b}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ph1n}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {drives two switch gates} 1040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP1b L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ph1n}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=ph1b}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
T {drives two switch gates} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN2a L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=ph2n}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ph2}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {phase buffer} 2040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MP2a L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=ph2}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=ph2n}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VDD}
T {phase buffer} 2540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MN2b L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l25 lab=ph2b}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=ph2n}
C {lab_pin.sym} 3020 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l28 lab=VSS}
T {drives two switch gates} 3040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MP2b L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=ph2n}
C {lab_pin.sym} 3520 30 0 1 {name=l31 lab=ph2b}
C {lab_pin.sym} 3520 0 0 1 {name=l32 lab=VDD}
T {drives two switch gates} 3540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MS1 L=0.15 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=INP}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ph1b}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=dp}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {R_on 15 to 35 Ohm. The off switch leaks below 1 pA at 125 C, because its gate sits at least 0.3 V below both ends} 40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MS2 L=0.15 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=INN}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=ph1b}
C {lab_pin.sym} 520 430 0 1 {name=l39 lab=dn}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=VSS}
T {R_on 15 to 35 Ohm. The off switch leaks below 1 pA at 125 C, because its gate sits at least 0.3 V below both ends} 540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MS3 L=0.15 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=INP}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=ph2b}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=dn}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=VSS}
T {R_on 15 to 35 Ohm. The off switch leaks below 1 pA at 125 C, because its gate sits at least 0.3 V below both ends} 1040 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MS4 L=0.15 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=INN}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=ph2b}
C {lab_pin.sym} 1520 430 0 1 {name=l47 lab=dp}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=VSS}
T {R_on 15 to 35 Ohm. The off switch leaks below 1 pA at 125 C, because its gate sits at least 0.3 V below both ends} 1540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=R1P W=0.69 L=64.51 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 1 {name=l49 lab=dp}
C {lab_pin.sym} 2000 430 0 1 {name=l50 lab=yp}
C {lab_pin.sym} 1980 400 0 0 {name=l51 lab=VSS}
T {input resistor, with R4 sets the gain R2/(R1 + R4)} 2040 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 400 0 0 {name=R1N W=0.69 L=64.51 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 370 0 1 {name=l52 lab=dn}
C {lab_pin.sym} 2500 430 0 1 {name=l53 lab=yn}
C {lab_pin.sym} 2480 400 0 0 {name=l54 lab=VSS}
T {input resistor, with R4 sets the gain R2/(R1 + R4)} 2540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 400 0 0 {name=R4P W=0.69 L=87 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 370 0 1 {name=l55 lab=yp}
C {lab_pin.sym} 3000 430 0 1 {name=l56 lab=xp}
C {lab_pin.sym} 2980 400 0 0 {name=l57 lab=VSS}
T {second part of the input resistor, real pole with C3} 3040 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 400 0 0 {name=R4N W=0.69 L=87 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 370 0 1 {name=l58 lab=yn}
C {lab_pin.sym} 3500 430 0 1 {name=l59 lab=xn}
C {lab_pin.sym} 3480 400 0 0 {name=l60 lab=VSS}
T {second part of the input resistor, real pole with C3} 3540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=15 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l61 lab=yp}
C {lab_pin.sym} 0 830 0 1 {name=l62 lab=yn}
T {differential C3, real pole near 78 kHz, bridges the deadband notches} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=R2P W=0.69 L=308.94 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 770 0 1 {name=l63 lab=xp}
C {lab_pin.sym} 500 830 0 1 {name=l64 lab=OUTN}
C {lab_pin.sym} 480 800 0 0 {name=l65 lab=VSS}
T {feedback resistor, trims the channel to 8 (kT/q) ln 8 at 27 C} 540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=R2N W=0.69 L=308.94 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 1 {name=l66 lab=xn}
C {lab_pin.sym} 1000 830 0 1 {name=l67 lab=OUTP}
C {lab_pin.sym} 980 800 0 0 {name=l68 lab=VSS}
T {feedback resistor, trims the channel to 8 (kT/q) ln 8 at 27 C} 1040 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=R3P W=0.69 L=152.64 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 770 0 1 {name=l69 lab=xp}
C {lab_pin.sym} 1500 830 0 1 {name=l70 lab=vgp}
C {lab_pin.sym} 1480 800 0 0 {name=l71 lab=VSS}
T {sets Q with C1, noise x1.49 at the input} 1540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=R3N W=0.69 L=152.64 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 770 0 1 {name=l72 lab=xn}
C {lab_pin.sym} 2000 830 0 1 {name=l73 lab=vgn}
C {lab_pin.sym} 1980 800 0 0 {name=l74 lab=VSS}
T {sets Q with C1, noise x1.49 at the input} 2040 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 800 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=13 spiceprefix=X}
C {lab_pin.sym} 2500 770 0 1 {name=l75 lab=xp}
C {lab_pin.sym} 2500 830 0 1 {name=l76 lab=xn}
T {differential C1, f0 17 kHz and Q 0.57} 2540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 800 0 0 {name=C2P model=cap_mim_m3_1 W=41 L=41 MF=12 spiceprefix=X}
C {lab_pin.sym} 3000 770 0 1 {name=l77 lab=OUTN}
C {lab_pin.sym} 3000 830 0 1 {name=l78 lab=vgp}
T {integrating C2, f0 17 kHz} 3040 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 800 0 0 {name=C2N model=cap_mim_m3_1 W=41 L=41 MF=12 spiceprefix=X}
C {lab_pin.sym} 3500 770 0 1 {name=l79 lab=OUTP}
C {lab_pin.sym} 3500 830 0 1 {name=l80 lab=vgn}
T {integrating C2, f0 17 kHz} 3540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MB0 L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 20 1230 0 1 {name=l83 lab=ibias}
C {lab_pin.sym} 20 1200 0 1 {name=l84 lab=VDD}
T {bias diode, 10 uA, low-Vt and wide for VSG near 0.7 V, L = 4 as the output sources} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=MT L=4 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 520 1230 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 520 1200 0 1 {name=l88 lab=VDD}
T {input pair tail, 20 uA} 540 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MB5 L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 1020 1230 0 1 {name=l91 lab=nbias}
C {lab_pin.sym} 1020 1200 0 1 {name=l92 lab=VDD}
T {10 uA into the NMOS bias diode} 1040 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNB L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l93 lab=nbias}
C {lab_pin.sym} 1480 1200 0 0 {name=l94 lab=nbias}
C {lab_pin.sym} 1520 1230 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l96 lab=VSS}
T {NMOS bias diode, low overdrive} 1540 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=M1 L=2 W=100 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l97 lab=tail}
C {lab_pin.sym} 1980 1200 0 0 {name=l98 lab=vgp}
C {lab_pin.sym} 2020 1230 0 1 {name=l99 lab=a1}
C {lab_pin.sym} 2020 1200 0 1 {name=l100 lab=tail}
T {low-Vt pair for 0.6 V inputs, large area for 1/f noise} 2040 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1200 0 0 {name=M2 L=2 W=100 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 2480 1200 0 0 {name=l102 lab=vgn}
C {lab_pin.sym} 2520 1230 0 1 {name=l103 lab=a2}
C {lab_pin.sym} 2520 1200 0 1 {name=l104 lab=tail}
T {low-Vt pair for 0.6 V inputs, large area for 1/f noise} 2540 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1200 0 0 {name=M3A L=16 W=64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l105 lab=a1}
C {lab_pin.sym} 2980 1200 0 0 {name=l106 lab=cmn}
C {lab_pin.sym} 3020 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3020 1200 0 1 {name=l108 lab=VSS}
T {low-Vt load, 10 uA, long for low 1/f noise, W/L = 4 keeps the pair saturated at 125 C} 3040 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 1200 0 0 {name=M3B L=16 W=64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l109 lab=a2}
C {lab_pin.sym} 3480 1200 0 0 {name=l110 lab=cmn}
C {lab_pin.sym} 3520 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3520 1200 0 1 {name=l112 lab=VSS}
T {low-Vt load, 10 uA, long for low 1/f noise, W/L = 4 keeps the pair saturated at 125 C} 3540 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RCA W=0.69 L=2035.17 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=l113 lab=a1}
C {lab_pin.sym} 0 1630 0 1 {name=l114 lab=cmn}
C {lab_pin.sym} -20 1600 0 0 {name=l115 lab=VSS}
T {first stage common mode, diode for common mode only} 40 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1600 0 0 {name=RCB W=0.69 L=2035.17 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1570 0 1 {name=l116 lab=a2}
C {lab_pin.sym} 500 1630 0 1 {name=l117 lab=cmn}
C {lab_pin.sym} 480 1600 0 0 {name=l118 lab=VSS}
T {first stage common mode, diode for common mode only} 540 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=CCMA model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=l119 lab=a1}
C {lab_pin.sym} 1000 1630 0 1 {name=l120 lab=cmn}
T {5 pF across RCA, so the load gates follow a common-mode step at once} 1040 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=CCMB model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 1 {name=l121 lab=a2}
C {lab_pin.sym} 1500 1630 0 1 {name=l122 lab=cmn}
T {as CCMA} 1540 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MNCLA L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1980 1600 0 0 {name=l124 lab=vgp}
C {lab_pin.sym} 2020 1630 0 1 {name=l125 lab=a1}
C {lab_pin.sym} 2020 1600 0 1 {name=l126 lab=VSS}
T {anti-latch: off at the 0.6 V inputs; with vgp near VDD it feeds the load more than 1/8 of M7's current, so M6A pulls OUTP down} 2040 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1600 0 0 {name=MNCLB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2480 1600 0 0 {name=l128 lab=vgn}
C {lab_pin.sym} 2520 1630 0 1 {name=l129 lab=a2}
C {lab_pin.sym} 2520 1600 0 1 {name=l130 lab=VSS}
T {anti-latch, as MNCLA} 2540 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1600 0 0 {name=M6A L=16 W=512 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 1 {name=l131 lab=OUTP}
C {lab_pin.sym} 2980 1600 0 0 {name=l132 lab=a1}
C {lab_pin.sym} 3020 1630 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 3020 1600 0 1 {name=l134 lab=VSS}
T {8 x M3A, so 80 uA} 3040 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 1600 0 0 {name=M6B L=16 W=512 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1570 0 1 {name=l135 lab=OUTN}
C {lab_pin.sym} 3480 1600 0 0 {name=l136 lab=a2}
C {lab_pin.sym} 3520 1630 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 3520 1600 0 1 {name=l138 lab=VSS}
T {8 x M3B, so 80 uA} 3540 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=M7FA L=4 W=200 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l140 lab=ibias}
C {lab_pin.sym} 20 2030 0 1 {name=l141 lab=OUTP}
C {lab_pin.sym} 20 2000 0 1 {name=l142 lab=VDD}
T {fixed 50 uA of the output current, L = 4 for output resistance at the high output when hot} 40 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2000 0 0 {name=M7FB L=4 W=200 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 480 2000 0 0 {name=l144 lab=ibias}
C {lab_pin.sym} 520 2030 0 1 {name=l145 lab=OUTN}
C {lab_pin.sym} 520 2000 0 1 {name=l146 lab=VDD}
T {as M7FA} 540 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2000 0 0 {name=M7CA L=4 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 980 2000 0 0 {name=l148 lab=pcm}
C {lab_pin.sym} 1020 2030 0 1 {name=l149 lab=OUTP}
C {lab_pin.sym} 1020 2000 0 1 {name=l150 lab=VDD}
T {common-mode controlled, 40 uA at balance} 1040 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2000 0 0 {name=M7CB L=4 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 1480 2000 0 0 {name=l152 lab=pcm}
C {lab_pin.sym} 1520 2030 0 1 {name=l153 lab=OUTN}
C {lab_pin.sym} 1520 2000 0 1 {name=l154 lab=VDD}
T {common-mode controlled, 40 uA at balance} 1540 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2000 0 0 {name=RZA W=0.69 L=8.14 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1970 0 1 {name=l155 lab=a1}
C {lab_pin.sym} 2000 2030 0 1 {name=l156 lab=za}
C {lab_pin.sym} 1980 2000 0 0 {name=l157 lab=VSS}
T {nulling resistor well above 1/gm of M6A, zero in the left half plane near 5 MHz} 2040 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 2000 0 0 {name=RZB W=0.69 L=8.14 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1970 0 1 {name=l158 lab=a2}
C {lab_pin.sym} 2500 2030 0 1 {name=l159 lab=zb}
C {lab_pin.sym} 2480 2000 0 0 {name=l160 lab=VSS}
T {as RZA} 2540 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2000 0 0 {name=CCA model=cap_mim_m3_1 W=70.5 L=70.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1970 0 1 {name=l161 lab=OUTP}
C {lab_pin.sym} 3000 2030 0 1 {name=l162 lab=za}
T {Miller capacitor, 10 pF} 3040 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2000 0 0 {name=CCB model=cap_mim_m3_1 W=70.5 L=70.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 1970 0 1 {name=l163 lab=OUTN}
C {lab_pin.sym} 3500 2030 0 1 {name=l164 lab=zb}
T {Miller capacitor, 10 pF} 3540 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RSA W=0.69 L=1017.58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 1 {name=l165 lab=OUTP}
C {lab_pin.sym} 0 2430 0 1 {name=l166 lab=cms}
C {lab_pin.sym} -20 2400 0 0 {name=l167 lab=VSS}
T {output common-mode sense} 40 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2400 0 0 {name=RSB W=0.69 L=1017.58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 2370 0 1 {name=l168 lab=OUTN}
C {lab_pin.sym} 500 2430 0 1 {name=l169 lab=cms}
C {lab_pin.sym} 480 2400 0 0 {name=l170 lab=VSS}
T {output common-mode sense} 540 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2400 0 0 {name=CSA model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 1 {name=l171 lab=OUTP}
C {lab_pin.sym} 1000 2430 0 1 {name=l172 lab=cms}
T {sense zero near 1 MHz} 1040 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2400 0 0 {name=CSB model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 1 {name=l173 lab=OUTN}
C {lab_pin.sym} 1500 2430 0 1 {name=l174 lab=cms}
T {sense zero near 1 MHz} 1540 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2400 0 0 {name=M10 L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1980 2400 0 0 {name=l176 lab=cms}
C {lab_pin.sym} 2020 2430 0 1 {name=l177 lab=ctail}
C {lab_pin.sym} 2020 2400 0 1 {name=l178 lab=VSS}
T {low-Vt pair, inputs at VDD/2} 2040 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 2400 0 0 {name=M11 L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 1 {name=l179 lab=pcm}
C {lab_pin.sym} 2480 2400 0 0 {name=l180 lab=vcm_out}
C {lab_pin.sym} 2520 2430 0 1 {name=l181 lab=ctail}
C {lab_pin.sym} 2520 2400 0 1 {name=l182 lab=VSS}
T {low-Vt pair, inputs at VDD/2} 2540 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2400 0 0 {name=M12 L=2 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 1 {name=l183 lab=ctail}
C {lab_pin.sym} 2980 2400 0 0 {name=l184 lab=nbias}
C {lab_pin.sym} 3020 2430 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 3020 2400 0 1 {name=l186 lab=VSS}
T {common-mode tail, 20 uA} 3040 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 2400 0 0 {name=MPC L=4 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 2370 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 3480 2400 0 0 {name=l188 lab=pcm}
C {lab_pin.sym} 3520 2430 0 1 {name=l189 lab=pcm}
C {lab_pin.sym} 3520 2400 0 1 {name=l190 lab=VDD}
T {10 uA at balance, 4 x into M7C} 3540 2330 0 0 0.2 0.2 {}
