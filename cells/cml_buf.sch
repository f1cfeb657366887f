v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -60 0 0 {name=p1 lab=tank_p}
C {ipin.sym} -900 -380 0 0 {name=p2 lab=tank_n}
C {opin.sym} 950 -150 0 0 {name=p3 lab=lo_p}
C {opin.sym} 950 -120 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -900 100 0 0 {name=p5 lab=ibuf}
C {iopin.sym} -900 -320 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 300 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -170 -60 0 0 {name=MI1 L=0.15 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 30 switches fully at 0.5 V tank swing} -420 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 170 -60 0 1 {name=MI2 L=0.15 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -150 -240 0 0 {name=RL1 W=1.41 L=0.9 model=res_high_po spiceprefix=X mult=3}
T {160 ohm for 0.5 V into 100 fF at 5.03 GHz, ss_hot} -480 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -240 0 1 {name=RL2 W=1.41 L=0.9 model=res_high_po spiceprefix=X mult=3}
C {sky130_fd_pr/nfet_01v8.sym} -20 160 0 0 {name=MT L=0.5 W=8 nf=1 mult=52
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 52x ibuf} 90 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 160 0 1 {name=MD L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail mirror input} -440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -330 -60 3 0 {name=CI1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {ac coupling, tank common mode differs by mode, 10x gate cap} -880 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 -60 1 0 {name=CI2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -250 10 0 0 {name=RG1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
T {gate bias 20k} -440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 10 0 1 {name=RG2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -20 0 0 {name=RT W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
T {gate bias divider, 1.15 V} 640 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=RB W=0.35 L=63 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {bias bypass} 740 150 0 0 0.2 0.2 {}
C {capa.sym} 850 -180 2 0 {name=CWP m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 880 -250 0 0 0.2 0.2 {}
C {capa.sym} 800 -60 0 0 {name=CWN m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 830 -20 0 0 0.2 0.2 {}
N -900 -320 -150 -320 {}
N -150 -320 150 -320 {}
N -150 -270 -150 -320 {}
N 150 -270 150 -320 {}
N -900 300 -240 300 {}
N -240 300 -200 300 {}
N -200 300 0 300 {}
N 0 300 60 300 {}
N 60 300 600 300 {}
N 600 300 700 300 {}
N -150 -210 -150 -150 {}
N -150 -150 -150 -120 {}
N -150 -120 -150 -90 {}
N 150 -210 150 -150 {}
N 150 -150 150 -90 {}
N -150 -60 -60 -60 {}
N 150 -60 60 -60 {}
N -150 -30 -150 0 {}
N -150 0 0 0 {}
N 0 0 150 0 {}
N 150 0 150 -30 {}
N 0 0 0 130 {}
N 0 190 0 300 {}
N 0 160 60 160 {}
N 60 160 60 300 {}
N -160 160 -100 160 {}
N -100 160 -40 160 {}
N -900 100 -200 100 {}
N -200 100 -200 130 {}
N -200 100 -100 100 {}
N -100 100 -100 160 {}
N -200 190 -200 300 {}
N -200 160 -240 160 {}
N -240 160 -240 300 {}
N -900 -60 -360 -60 {}
N -300 -60 -250 -60 {}
N -250 -60 -190 -60 {}
N -250 -60 -250 -20 {}
N -900 -380 420 -380 {}
N 420 -380 420 -60 {}
N 420 -60 360 -60 {}
N 300 -60 250 -60 {}
N 250 -60 190 -60 {}
N 250 -60 250 -20 {}
N -250 40 250 40 {}
N 250 40 600 40 {}
N 600 40 700 40 {}
N 600 10 600 40 {}
N 600 40 600 70 {}
N 600 130 600 300 {}
N 700 40 700 70 {}
N 700 130 700 300 {}
N 150 -150 850 -150 {}
N 850 -150 950 -150 {}
N -150 -120 800 -120 {}
N 800 -120 950 -120 {}
N 800 -120 800 -90 {}
C {lab_pin.sym} -170 -240 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 -240 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -60 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -270 10 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 10 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -50 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -20 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 -210 0 0 {name=l11 sig_type=std_logic lab=vss}
T {cml_buf: CML output buffer, resistive loads, ac-coupled inputs} -900 -480 0 0 0.5 0.5 {}
C {lab_wire.sym} 0 0 0 0 {name=w1 sig_type=std_logic lab=tail}
C {lab_wire.sym} -250 -60 0 0 {name=w2 sig_type=std_logic lab=gate_p}
C {lab_wire.sym} 250 -60 0 0 {name=w3 sig_type=std_logic lab=gate_n}
C {lab_wire.sym} 600 40 0 0 {name=w4 sig_type=std_logic lab=bias}
