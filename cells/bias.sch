v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -490 0 0 {name=p2 lab=VSS}
C {opin.sym} 2020 40 0 0 {name=p3 lab=ibn_pre}
C {opin.sym} 2320 40 0 0 {name=p4 lab=ibn_osh}
C {opin.sym} 2620 40 0 0 {name=p5 lab=ibn_flt}
C {opin.sym} 1580 40 0 0 {name=p6 lab=iref_fe}
C {opin.sym} -100 1040 0 0 {name=p7 lab=vcm_pre}
C {opin.sym} -100 920 0 0 {name=p8 lab=vcm_out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 1 {name=MP3 L=4 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -120 0 0 {name=MP4 L=4 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 1 {name=MN2 L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -20 230 0 0 {name=RS W=0.69 L=17 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MO1 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MO2 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MO3 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -120 0 1 {name=MPZ L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -120 0 0 {name=MPY L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 1 {name=MNB L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MNA L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 880 230 0 0 {name=RCT W=0.69 L=222 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1560 100 0 0 {name=MNI L=2 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 60 0 0 {name=CY model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 -220 0 0 {name=MPU1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 -80 0 0 {name=MPU2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 60 0 0 {name=MPU3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 200 0 0 {name=MSA L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 340 0 0 {name=MSB L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 0 0 0 {name=MK1 L=10 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 230 0 0 {name=MK2 L=10 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -700 740 0 0 {name=RV1 W=0.69 L=140 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -700 860 0 0 {name=RV2 W=0.69 L=140 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -700 980 0 0 {name=RV3 W=0.69 L=140 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -700 1100 0 0 {name=RV4 W=0.69 L=140 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1100 0 0 {name=CV1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 980 0 0 {name=CV2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
N -680 -80 -580 -80 {lab=VDD}
N -680 60 -580 60 {lab=VDD}
N -680 -220 -680 -250 {lab=VDD}
N -680 -250 -680 -300 {lab=VDD}
N -680 -190 -680 -110 {lab=su1}
N -680 -50 -680 30 {lab=su2}
N -680 90 -680 170 {lab=st}
N -680 230 -680 310 {lab=sm}
N -680 370 -680 420 {lab=VSS}
N -680 340 -680 370 {lab=VSS}
N -680 200 -580 200 {lab=VSS}
N -680 130 -500 130 {lab=st}
N -500 130 -500 0 {lab=st}
N -500 0 -440 0 {lab=st}
N -500 130 -500 230 {lab=st}
N -500 230 -440 230 {lab=st}
N -400 0 -400 30 {lab=VSS}
N -400 230 -400 260 {lab=VSS}
N -400 30 -400 60 {lab=VSS}
N -400 60 -360 60 {lab=VSS}
N -360 60 -360 230 {lab=VSS}
N -400 260 -400 290 {lab=VSS}
N -400 290 -360 290 {lab=VSS}
N -360 290 -360 420 {lab=VSS}
N -360 230 -360 290 {lab=VSS}
N -400 -30 -400 -40 {lab=pb}
N -400 -40 -20 -40 {lab=pb}
N -400 200 -400 180 {lab=z}
N -20 -120 -20 -150 {lab=VDD}
N 220 -120 220 -150 {lab=VDD}
N 220 100 220 130 {lab=VSS}
N -20 100 -120 100 {lab=VSS}
N 20 -120 180 -120 {lab=pb}
N 100 -120 100 -40 {lab=pb}
N 100 -40 -20 -40 {lab=pb}
N -20 -90 -20 70 {lab=pb}
N 220 -90 220 70 {lab=nb}
N 20 100 180 100 {lab=nb}
N 100 100 100 20 {lab=nb}
N 100 20 220 20 {lab=nb}
N -20 130 -20 200 {lab=ns}
N -20 260 -20 420 {lab=VSS}
N 220 130 220 420 {lab=VSS}
N -20 -150 -20 -300 {lab=VDD}
N 220 -150 220 -300 {lab=VDD}
N 880 -120 880 -150 {lab=VDD}
N 1120 -120 1120 -150 {lab=VDD}
N 1120 100 1120 130 {lab=VSS}
N 1580 100 1580 130 {lab=VSS}
N 880 100 780 100 {lab=VSS}
N 920 -120 1080 -120 {lab=z}
N 1000 -120 1000 -40 {lab=z}
N 1000 -40 880 -40 {lab=z}
N 880 -90 880 70 {lab=z}
N 1120 -90 1120 70 {lab=y}
N 920 100 960 100 {lab=y}
N 960 100 960 0 {lab=y}
N 960 0 1120 0 {lab=y}
N 1120 0 1300 0 {lab=y}
N 1300 0 1300 30 {lab=y}
N 880 130 880 200 {lab=x}
N 1080 100 1040 100 {lab=x}
N 1040 100 1040 170 {lab=x}
N 1040 170 880 170 {lab=x}
N 1040 170 1500 170 {lab=x}
N 1500 170 1500 100 {lab=x}
N 1500 100 1540 100 {lab=x}
N 880 260 880 420 {lab=VSS}
N 1120 130 1120 420 {lab=VSS}
N 1300 90 1300 420 {lab=VSS}
N 1580 130 1580 420 {lab=VSS}
N 880 -150 880 -300 {lab=VDD}
N 1120 -150 1120 -300 {lab=VDD}
N 1580 70 1580 40 {lab=iref_fe}
N 2020 100 2020 130 {lab=VSS}
N 2020 130 2020 420 {lab=VSS}
N 1980 100 1960 100 {lab=nb}
N 1960 100 1960 0 {lab=nb}
N 2020 70 2020 40 {lab=ibn_pre}
N 2320 100 2320 130 {lab=VSS}
N 2320 130 2320 420 {lab=VSS}
N 2280 100 2260 100 {lab=nb}
N 2260 100 2260 0 {lab=nb}
N 2320 70 2320 40 {lab=ibn_osh}
N 2620 100 2620 130 {lab=VSS}
N 2620 130 2620 420 {lab=VSS}
N 2580 100 2560 100 {lab=nb}
N 2560 100 2560 0 {lab=nb}
N 2620 70 2620 40 {lab=ibn_flt}
N 1900 0 2560 0 {lab=nb}
N -680 -300 2320 -300 {lab=VDD}
N -680 420 2620 420 {lab=VSS}
N -700 710 -700 670 {lab=VDD}
N -700 770 -700 830 {lab=vt3}
N -700 890 -700 950 {lab=vcm_out}
N -700 1010 -700 1070 {lab=vcm_pre}
N -700 1130 -700 1170 {lab=VSS}
N -700 920 -400 920 {lab=vcm_out}
N -400 920 -400 950 {lab=vcm_out}
N -400 920 -100 920 {lab=vcm_out}
N -700 1040 -200 1040 {lab=vcm_pre}
N -200 1040 -200 1070 {lab=vcm_pre}
N -200 1040 -100 1040 {lab=vcm_pre}
N -400 1010 -400 1170 {lab=VSS}
N -200 1130 -200 1170 {lab=VSS}
N -700 1170 -200 1170 {lab=VSS}
C {lab_pin.sym} -720 -220 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 60 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 60 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 200 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} -720 340 0 0 {name=l8 sig_type=std_logic lab=x}
C {lab_pin.sym} -400 180 0 1 {name=l9 sig_type=std_logic lab=z}
C {lab_pin.sym} -120 100 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 20 0 1 {name=l12 sig_type=std_logic lab=nb}
C {lab_pin.sym} 780 100 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -40 0 0 {name=l15 sig_type=std_logic lab=z}
C {lab_pin.sym} 1900 0 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} -680 -300 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 420 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 740 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 860 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 980 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 1100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -700 670 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 1170 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -700 800 0 1 {name=l25 sig_type=std_logic lab=vt3}
C {lab_pin.sym} -300 -40 0 1 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 170 0 1 {name=l27 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=y}
C {lab_pin.sym} 1440 170 0 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} -680 -150 0 0 {name=l30 sig_type=std_logic lab=su1}
C {lab_pin.sym} -680 -10 0 0 {name=l31 sig_type=std_logic lab=su2}
C {lab_pin.sym} -680 130 0 0 {name=l32 sig_type=std_logic lab=st}
C {lab_pin.sym} -680 270 0 0 {name=l33 sig_type=std_logic lab=sm}
T {Bias: constant-gm core, front-end reference, start-up and common-mode levels} -900 -620 0 0 0.6 0.6 {}
T {Start-up} -820 -360 0 0 0.45 0.45 {}
T {weak pull-up, three in series} -660 -190 0 0 0.2 0.2 {}
T {senses the core} -660 230 0 0 0.2 0.2 {}
T {senses the reference
loop, MNA's density} -660 370 0 0 0.2 0.2 {}
T {kicks the core, a few uA at
most. L = 10, because W 0.42 L
20 at ss and -40 C finds no
operating point near 0 V} -380 30 0 0 0.2 0.2 {}
T {kicks the reference loop} -380 260 0 0 0.2 0.2 {}
T {Constant-gm core} -100 -360 0 0 0.45 0.45 {}
T {core mirror, lvt for
room at ss cold} -200 -180 0 0 0.2 0.2 {}
T {same as MP3} 240 -180 0 0 0.2 0.2 {}
T {K = 4, long L against
supply ripple} -200 140 0 0 0.2 0.2 {}
T {gm = 1/RS at 10 uA} 240 130 0 0 0.2 0.2 {}
T {sets gm, 0p69 like the
oneshot's R_t} 0 280 0 0 0.2 0.2 {}
T {Front-end reference, I = VGS(MNA)/RCT} 700 -360 0 0 0.45 0.45 {}
T {lvt for room at ss cold} 700 -180 0 0 0.2 0.2 {}
T {same as MPZ} 1140 -180 0 0 0.2 0.2 {}
T {follower, lvt for room} 700 140 0 0 0.2 0.2 {}
T {wide for weak inversion,
so VGS falls about 0.9
mV/K} 1160 140 0 0 0.2 0.2 {}
T {I = VGS(MNA)/RCT} 900 280 0 0 0.2 0.2 {}
T {5 pF dominant pole,
without it the loop falls
back to zero after the
kick} 1320 100 0 0 0.2 0.2 {}
T {2 x MNA, sinks iref_fe} 1600 130 0 0 0.2 0.2 {}
T {Output mirrors} 1900 -360 0 0 0.45 0.45 {}
T {copy of MN1, 10 uA sink} 2040 130 0 0 0.2 0.2 {}
T {copy of MN1, 10 uA sink} 2340 130 0 0 0.2 0.2 {}
T {copy of MN1, 10 uA sink} 2640 130 0 0 0.2 0.2 {}
T {VDD/4 and VDD/2 from one string of equal units} -820 580 0 0 0.45 0.45 {}
T {unit, ratio sets the
levels} -950 730 0 0 0.2 0.2 {}
T {equal unit} -950 850 0 0 0.2 0.2 {}
T {equal unit} -950 970 0 0 0.2 0.2 {}
T {equal unit} -950 1090 0 0 0.2 0.2 {}
T {ripple filter} -380 1020 0 0 0.2 0.2 {}
T {ripple filter} -180 1140 0 0 0.2 0.2 {}
