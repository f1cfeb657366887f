v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=vcp}
C {iopin.sym} 1500 0 0 1 {name=p2 lab=vctrl}
C {iopin.sym} 40 300 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 250 80 0 0 {name=R1
L=41.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {R1 one 10 kohm unit, L 41.3, the unit of Rref in bias} 370 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=44 spiceprefix=X}
T {C1 80 pF} 270 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C2 model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
T {C2 0.8 pF} 820 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1050 0 3 0 {name=R3
L=16.15
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {R3 4 kohm} 990 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=C3 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
T {C3 0.3 pF} 1320 145 0 0 0.2 0.2 {}
N 40 0 250 0 {}
N 250 0 800 0 {}
N 800 0 1020 0 {}
N 1080 0 1300 0 {}
N 1300 0 1500 0 {}
N 40 300 210 300 {}
N 210 300 250 300 {}
N 250 300 800 300 {}
N 800 300 1050 300 {}
N 1050 300 1300 300 {}
N 250 0 250 50 {}
N 250 110 250 170 {}
N 250 230 250 300 {}
N 230 80 210 80 {}
N 210 80 210 300 {}
N 800 0 800 70 {}
N 800 130 800 300 {}
N 1050 20 1050 300 {}
N 1300 0 1300 70 {}
N 1300 130 1300 300 {}
T {lf: third-order passive loop filter} 40 -160 0 0 0.5 0.5 {}
C {lab_wire.sym} 250 170 0 0 {name=w1 sig_type=std_logic lab=r1c}
