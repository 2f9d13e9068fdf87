v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -60 0 1 {name=p1 lab=E1}
C {iopin.sym} -200 580 0 1 {name=p2 lab=E8}
C {iopin.sym} -200 1160 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=QA1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 0 640 0 0 {name=QB1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=QA2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 200 640 0 0 {name=QB2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 400 640 0 0 {name=QB3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=QA3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 600 640 0 0 {name=QB4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 600 0 0 0 {name=QA4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 800 640 0 0 {name=QB5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 800 0 0 0 {name=QA5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1000 640 0 0 {name=QB6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1000 0 0 0 {name=QA6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1200 0 0 0 {name=QA7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1200 640 0 0 {name=QB7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1400 0 0 0 {name=QA8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1400 640 0 0 {name=QB8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 0 180 0 0 {name=QA9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 0 820 0 0 {name=QB9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 200 180 0 0 {name=QA10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 200 820 0 0 {name=QB10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 400 820 0 0 {name=QB11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 400 180 0 0 {name=QA11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 600 820 0 0 {name=QB12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 600 180 0 0 {name=QA12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 800 180 0 0 {name=QA13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 800 820 0 0 {name=QB13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1000 180 0 0 {name=QA14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1000 820 0 0 {name=QB14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1200 820 0 0 {name=QB15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1200 180 0 0 {name=QA15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1400 820 0 0 {name=QB16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1400 180 0 0 {name=QA16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 0 1000 0 0 {name=QB17 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 0 360 0 0 {name=QA17 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 200 1000 0 0 {name=QB18 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 200 360 0 0 {name=QA18 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 400 360 0 0 {name=QA19 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 400 1000 0 0 {name=QB19 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 600 360 0 0 {name=QA20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 600 1000 0 0 {name=QB20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 800 360 0 0 {name=QA21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 800 1000 0 0 {name=QB21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1000 360 0 0 {name=QA22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1000 0 0 {name=QB22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1200 1000 0 0 {name=QB23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1200 360 0 0 {name=QA23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1400 1000 0 0 {name=QB24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1400 360 0 0 {name=QA24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 20 -30 20 -60 {lab=E1}
N -20 0 -40 0 {lab=VSS}
N -40 0 -40 60 {lab=VSS}
N 20 30 20 60 {lab=VSS}
N 220 -30 220 -60 {lab=E1}
N 180 0 160 0 {lab=VSS}
N 160 0 160 60 {lab=VSS}
N 220 30 220 60 {lab=VSS}
N 420 -30 420 -60 {lab=E1}
N 380 0 360 0 {lab=VSS}
N 360 0 360 60 {lab=VSS}
N 420 30 420 60 {lab=VSS}
N 620 -30 620 -60 {lab=E1}
N 580 0 560 0 {lab=VSS}
N 560 0 560 60 {lab=VSS}
N 620 30 620 60 {lab=VSS}
N 820 -30 820 -60 {lab=E1}
N 780 0 760 0 {lab=VSS}
N 760 0 760 60 {lab=VSS}
N 820 30 820 60 {lab=VSS}
N 1020 -30 1020 -60 {lab=E1}
N 980 0 960 0 {lab=VSS}
N 960 0 960 60 {lab=VSS}
N 1020 30 1020 60 {lab=VSS}
N 1220 -30 1220 -60 {lab=E1}
N 1180 0 1160 0 {lab=VSS}
N 1160 0 1160 60 {lab=VSS}
N 1220 30 1220 60 {lab=VSS}
N 1420 -30 1420 -60 {lab=E1}
N 1380 0 1360 0 {lab=VSS}
N 1360 0 1360 60 {lab=VSS}
N 1420 30 1420 60 {lab=VSS}
N 20 -60 1420 -60 {lab=E1}
N -80 -60 20 -60 {lab=E1}
N -40 60 1420 60 {lab=VSS}
N 20 150 20 120 {lab=E1}
N -20 180 -40 180 {lab=VSS}
N -40 180 -40 240 {lab=VSS}
N 20 210 20 240 {lab=VSS}
N 220 150 220 120 {lab=E1}
N 180 180 160 180 {lab=VSS}
N 160 180 160 240 {lab=VSS}
N 220 210 220 240 {lab=VSS}
N 420 150 420 120 {lab=E1}
N 380 180 360 180 {lab=VSS}
N 360 180 360 240 {lab=VSS}
N 420 210 420 240 {lab=VSS}
N 620 150 620 120 {lab=E1}
N 580 180 560 180 {lab=VSS}
N 560 180 560 240 {lab=VSS}
N 620 210 620 240 {lab=VSS}
N 820 150 820 120 {lab=E1}
N 780 180 760 180 {lab=VSS}
N 760 180 760 240 {lab=VSS}
N 820 210 820 240 {lab=VSS}
N 1020 150 1020 120 {lab=E1}
N 980 180 960 180 {lab=VSS}
N 960 180 960 240 {lab=VSS}
N 1020 210 1020 240 {lab=VSS}
N 1220 150 1220 120 {lab=E1}
N 1180 180 1160 180 {lab=VSS}
N 1160 180 1160 240 {lab=VSS}
N 1220 210 1220 240 {lab=VSS}
N 1420 150 1420 120 {lab=E1}
N 1380 180 1360 180 {lab=VSS}
N 1360 180 1360 240 {lab=VSS}
N 1420 210 1420 240 {lab=VSS}
N 20 120 1420 120 {lab=E1}
N -80 120 20 120 {lab=E1}
N -40 240 1420 240 {lab=VSS}
N 20 330 20 300 {lab=E1}
N -20 360 -40 360 {lab=VSS}
N -40 360 -40 420 {lab=VSS}
N 20 390 20 420 {lab=VSS}
N 220 330 220 300 {lab=E1}
N 180 360 160 360 {lab=VSS}
N 160 360 160 420 {lab=VSS}
N 220 390 220 420 {lab=VSS}
N 420 330 420 300 {lab=E1}
N 380 360 360 360 {lab=VSS}
N 360 360 360 420 {lab=VSS}
N 420 390 420 420 {lab=VSS}
N 620 330 620 300 {lab=E1}
N 580 360 560 360 {lab=VSS}
N 560 360 560 420 {lab=VSS}
N 620 390 620 420 {lab=VSS}
N 820 330 820 300 {lab=E1}
N 780 360 760 360 {lab=VSS}
N 760 360 760 420 {lab=VSS}
N 820 390 820 420 {lab=VSS}
N 1020 330 1020 300 {lab=E1}
N 980 360 960 360 {lab=VSS}
N 960 360 960 420 {lab=VSS}
N 1020 390 1020 420 {lab=VSS}
N 1220 330 1220 300 {lab=E1}
N 1180 360 1160 360 {lab=VSS}
N 1160 360 1160 420 {lab=VSS}
N 1220 390 1220 420 {lab=VSS}
N 1420 330 1420 300 {lab=E1}
N 1380 360 1360 360 {lab=VSS}
N 1360 360 1360 420 {lab=VSS}
N 1420 390 1420 420 {lab=VSS}
N 20 300 1420 300 {lab=E1}
N -80 300 20 300 {lab=E1}
N -40 420 1420 420 {lab=VSS}
N -80 -60 -80 300 {lab=E1}
N -200 -60 -80 -60 {lab=E1}
N 20 610 20 580 {lab=E8}
N -20 640 -40 640 {lab=VSS}
N -40 640 -40 700 {lab=VSS}
N 20 670 20 700 {lab=VSS}
N 220 610 220 580 {lab=E8}
N 180 640 160 640 {lab=VSS}
N 160 640 160 700 {lab=VSS}
N 220 670 220 700 {lab=VSS}
N 420 610 420 580 {lab=E8}
N 380 640 360 640 {lab=VSS}
N 360 640 360 700 {lab=VSS}
N 420 670 420 700 {lab=VSS}
N 620 610 620 580 {lab=E8}
N 580 640 560 640 {lab=VSS}
N 560 640 560 700 {lab=VSS}
N 620 670 620 700 {lab=VSS}
N 820 610 820 580 {lab=E8}
N 780 640 760 640 {lab=VSS}
N 760 640 760 700 {lab=VSS}
N 820 670 820 700 {lab=VSS}
N 1020 610 1020 580 {lab=E8}
N 980 640 960 640 {lab=VSS}
N 960 640 960 700 {lab=VSS}
N 1020 670 1020 700 {lab=VSS}
N 1220 610 1220 580 {lab=E8}
N 1180 640 1160 640 {lab=VSS}
N 1160 640 1160 700 {lab=VSS}
N 1220 670 1220 700 {lab=VSS}
N 1420 610 1420 580 {lab=E8}
N 1380 640 1360 640 {lab=VSS}
N 1360 640 1360 700 {lab=VSS}
N 1420 670 1420 700 {lab=VSS}
N 20 580 1420 580 {lab=E8}
N -80 580 20 580 {lab=E8}
N -40 700 1420 700 {lab=VSS}
N 20 790 20 760 {lab=E8}
N -20 820 -40 820 {lab=VSS}
N -40 820 -40 880 {lab=VSS}
N 20 850 20 880 {lab=VSS}
N 220 790 220 760 {lab=E8}
N 180 820 160 820 {lab=VSS}
N 160 820 160 880 {lab=VSS}
N 220 850 220 880 {lab=VSS}
N 420 790 420 760 {lab=E8}
N 380 820 360 820 {lab=VSS}
N 360 820 360 880 {lab=VSS}
N 420 850 420 880 {lab=VSS}
N 620 790 620 760 {lab=E8}
N 580 820 560 820 {lab=VSS}
N 560 820 560 880 {lab=VSS}
N 620 850 620 880 {lab=VSS}
N 820 790 820 760 {lab=E8}
N 780 820 760 820 {lab=VSS}
N 760 820 760 880 {lab=VSS}
N 820 850 820 880 {lab=VSS}
N 1020 790 1020 760 {lab=E8}
N 980 820 960 820 {lab=VSS}
N 960 820 960 880 {lab=VSS}
N 1020 850 1020 880 {lab=VSS}
N 1220 790 1220 760 {lab=E8}
N 1180 820 1160 820 {lab=VSS}
N 1160 820 1160 880 {lab=VSS}
N 1220 850 1220 880 {lab=VSS}
N 1420 790 1420 760 {lab=E8}
N 1380 820 1360 820 {lab=VSS}
N 1360 820 1360 880 {lab=VSS}
N 1420 850 1420 880 {lab=VSS}
N 20 760 1420 760 {lab=E8}
N -80 760 20 760 {lab=E8}
N -40 880 1420 880 {lab=VSS}
N 20 970 20 940 {lab=E8}
N -20 1000 -40 1000 {lab=VSS}
N -40 1000 -40 1060 {lab=VSS}
N 20 1030 20 1060 {lab=VSS}
N 220 970 220 940 {lab=E8}
N 180 1000 160 1000 {lab=VSS}
N 160 1000 160 1060 {lab=VSS}
N 220 1030 220 1060 {lab=VSS}
N 420 970 420 940 {lab=E8}
N 380 1000 360 1000 {lab=VSS}
N 360 1000 360 1060 {lab=VSS}
N 420 1030 420 1060 {lab=VSS}
N 620 970 620 940 {lab=E8}
N 580 1000 560 1000 {lab=VSS}
N 560 1000 560 1060 {lab=VSS}
N 620 1030 620 1060 {lab=VSS}
N 820 970 820 940 {lab=E8}
N 780 1000 760 1000 {lab=VSS}
N 760 1000 760 1060 {lab=VSS}
N 820 1030 820 1060 {lab=VSS}
N 1020 970 1020 940 {lab=E8}
N 980 1000 960 1000 {lab=VSS}
N 960 1000 960 1060 {lab=VSS}
N 1020 1030 1020 1060 {lab=VSS}
N 1220 970 1220 940 {lab=E8}
N 1180 1000 1160 1000 {lab=VSS}
N 1160 1000 1160 1060 {lab=VSS}
N 1220 1030 1220 1060 {lab=VSS}
N 1420 970 1420 940 {lab=E8}
N 1380 1000 1360 1000 {lab=VSS}
N 1360 1000 1360 1060 {lab=VSS}
N 1420 1030 1420 1060 {lab=VSS}
N 20 940 1420 940 {lab=E8}
N -80 940 20 940 {lab=E8}
N -40 1060 1420 1060 {lab=VSS}
N -80 580 -80 940 {lab=E8}
N -200 580 -80 580 {lab=E8}
C {lab_pin.sym} 1420 60 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 240 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 420 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 880 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1060 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {Substrate PNP pair, 24 units to E1 and 24 to E8} -200 -560 0 0 0.5 0.5 {}
T {Common centroid, 6 rows of 8 in a dummy ring, A is QA (E1) and B is QB (E8)} -200 -490 0 0 0.25 0.25 {}
T {A B A B B A B A} -200 -462 0 0 0.25 0.25 {}
T {B A B A A B A B} -200 -434 0 0 0.25 0.25 {}
T {A B A B B A B A} -200 -406 0 0 0.25 0.25 {}
T {A B A B B A B A} -200 -378 0 0 0.25 0.25 {}
T {B A B A A B A B} -200 -350 0 0 0.25 0.25 {}
T {A B A B B A B A} -200 -322 0 0 0.25 0.25 {}
T {24 units a side, 0.42 and 3.3 uA a unit, keep high injection (IKF) small.} -200 -294 0 0 0.25 0.25 {}
T {QA1 to QA24, emitters on E1} -200 -130 0 0 0.3 0.3 {}
T {QB1 to QB24, emitters on E8} -200 510 0 0 0.3 0.3 {}
