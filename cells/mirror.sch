v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 70 0 0 {name=p3 lab=iref_fe}
C {opin.sym} 280 50 0 0 {name=p4 lab=F1}
C {opin.sym} 2460 130 0 0 {name=p5 lab=F8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MR L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MA1 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MB1 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MB2 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MB3 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MB4 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MB5 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MB6 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MB7 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=MB8 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 0 20 -30 {lab=VDD}
N 20 -30 20 -100 {lab=VDD}
N -20 0 -40 0 {lab=iref_fe}
N -40 0 -40 70 {lab=iref_fe}
N 280 0 280 -30 {lab=VDD}
N 280 -30 280 -100 {lab=VDD}
N 240 0 220 0 {lab=iref_fe}
N 220 0 220 70 {lab=iref_fe}
N 540 0 540 -30 {lab=VDD}
N 540 -30 540 -100 {lab=VDD}
N 500 0 480 0 {lab=iref_fe}
N 480 0 480 70 {lab=iref_fe}
N 800 0 800 -30 {lab=VDD}
N 800 -30 800 -100 {lab=VDD}
N 760 0 740 0 {lab=iref_fe}
N 740 0 740 70 {lab=iref_fe}
N 1060 0 1060 -30 {lab=VDD}
N 1060 -30 1060 -100 {lab=VDD}
N 1020 0 1000 0 {lab=iref_fe}
N 1000 0 1000 70 {lab=iref_fe}
N 1320 0 1320 -30 {lab=VDD}
N 1320 -30 1320 -100 {lab=VDD}
N 1280 0 1260 0 {lab=iref_fe}
N 1260 0 1260 70 {lab=iref_fe}
N 1580 0 1580 -30 {lab=VDD}
N 1580 -30 1580 -100 {lab=VDD}
N 1540 0 1520 0 {lab=iref_fe}
N 1520 0 1520 70 {lab=iref_fe}
N 1840 0 1840 -30 {lab=VDD}
N 1840 -30 1840 -100 {lab=VDD}
N 1800 0 1780 0 {lab=iref_fe}
N 1780 0 1780 70 {lab=iref_fe}
N 2100 0 2100 -30 {lab=VDD}
N 2100 -30 2100 -100 {lab=VDD}
N 2060 0 2040 0 {lab=iref_fe}
N 2040 0 2040 70 {lab=iref_fe}
N 2360 0 2360 -30 {lab=VDD}
N 2360 -30 2360 -100 {lab=VDD}
N 2320 0 2300 0 {lab=iref_fe}
N 2300 0 2300 70 {lab=iref_fe}
N 20 -100 2360 -100 {lab=VDD}
N -40 70 2300 70 {lab=iref_fe}
N 20 30 20 70 {lab=iref_fe}
N -160 70 -40 70 {lab=iref_fe}
N 280 30 280 50 {lab=F1}
N 540 30 540 130 {lab=F8}
N 800 30 800 130 {lab=F8}
N 1060 30 1060 130 {lab=F8}
N 1320 30 1320 130 {lab=F8}
N 1580 30 1580 130 {lab=F8}
N 1840 30 1840 130 {lab=F8}
N 2100 30 2100 130 {lab=F8}
N 2360 30 2360 130 {lab=F8}
N 540 130 2460 130 {lab=F8}
C {lab_pin.sym} 20 -100 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {reference diode} 40 -70 0 0 0.2 0.2 {}
T {unit to F1} 300 -70 0 0 0.2 0.2 {}
T {unit to F8} 560 -70 0 0 0.2 0.2 {}
T {unit to F8} 820 -70 0 0 0.2 0.2 {}
T {unit to F8} 1080 -70 0 0 0.2 0.2 {}
T {unit to F8} 1340 -70 0 0 0.2 0.2 {}
T {unit to F8} 1600 -70 0 0 0.2 0.2 {}
T {unit to F8} 1860 -70 0 0 0.2 0.2 {}
T {unit to F8} 2120 -70 0 0 0.2 0.2 {}
T {unit to F8} 2380 -70 0 0 0.2 0.2 {}
T {Front-end mirror, iref_fe copied 1:1 to F1 and 8:1 to F8} -160 -420 0 0 0.5 0.5 {}
T {Common-centroid order, 3 x 3 with F1 in the middle, in a dummy ring} -160 -360 0 0 0.25 0.25 {}
T {B B B / B A B / B B B, where A is MA1 (F1) and B are MB1 to MB8 (F8).} -160 -330 0 0 0.25 0.25 {}
T {MR, the reference diode, sits in the dummy ring at the middle of one side.} -160 -300 0 0 0.25 0.25 {}
T {Units W = 20, L = 20 (lvt): A_VT 10.9 mV um and gm/I 3.8 /V give sigma(I) 0.21% a unit, 0.31% of the slope at 3 sigma (0.6% allowed).} -160 -270 0 0 0.25 0.25 {}
T {Each unit is its own instance, so that each draws its own mismatch.} -160 180 0 0 0.25 0.25 {}
