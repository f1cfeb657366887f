v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=bias_en}
C {iopin.sym} -400 120 0 0 {name=p4 lab=itail}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ishift}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibuf}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ipre}
C {iopin.sym} -400 280 0 0 {name=p8 lab=iref}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ipk}
C {opin.sym} -400 360 0 0 {name=p10 lab=vmid}
C {opin.sym} -400 400 0 0 {name=p11 lab=vvar}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=vn}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=vp}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {L 2 for low Vds sensitivity} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 480 0 0 1 {name=l6 lab=vp}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vdd}
T {matches MP1} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vn}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=vn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {moderate inversion at 10 uA} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MN2 L=2 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 1080 0 0 1 {name=l14 lab=vn}
C {lab_pin.sym} 1120 30 0 0 {name=l15 lab=rs}
C {lab_pin.sym} 1120 0 0 0 {name=l16 lab=vss}
T {K = 4 sets Vgs difference} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=RS L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 1400 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l19 lab=vss}
T {sets 10 uA at tt} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l20 lab=vp}
C {lab_pin.sym} 1680 0 0 1 {name=l21 lab=kick}
C {lab_pin.sym} 1720 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l23 lab=vss}
T {pulls vp low until vn rises} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MS2 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=kick}
C {lab_pin.sym} 1980 0 0 1 {name=l25 lab=enb}
C {lab_pin.sym} 2020 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l27 lab=vdd}
T {weak pull-up, about 1 uA} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MS3 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l28 lab=kick}
C {lab_pin.sym} 2280 0 0 1 {name=l29 lab=vn}
C {lab_pin.sym} 2320 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l31 lab=vss}
T {5x MS2 so kick falls near vss} 2340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l32 lab=kick}
C {lab_pin.sym} 180 260 0 1 {name=l33 lab=enb}
C {lab_pin.sym} 220 290 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l35 lab=vss}
T {min size, holds start-up off} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 260 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 480 260 0 1 {name=l37 lab=bias_en}
C {lab_pin.sym} 520 230 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 520 260 0 0 {name=l39 lab=vdd}
T {enable inverter, min L} 540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 780 260 0 1 {name=l41 lab=bias_en}
C {lab_pin.sym} 820 290 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 820 260 0 0 {name=l43 lab=vss}
T {enable inverter, min L} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 260 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l44 lab=vp}
C {lab_pin.sym} 1080 260 0 1 {name=l45 lab=bias_en}
C {lab_pin.sym} 1120 230 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1120 260 0 0 {name=l47 lab=vdd}
T {off switch, min L} 1140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=ME2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l48 lab=vn}
C {lab_pin.sym} 1380 260 0 1 {name=l49 lab=enb}
C {lab_pin.sym} 1420 290 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1420 260 0 0 {name=l51 lab=vss}
T {off switch, min L} 1440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 260 0 0 {name=ME3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 290 0 0 {name=l52 lab=og}
C {lab_pin.sym} 1680 260 0 1 {name=l53 lab=bias_en}
C {lab_pin.sym} 1720 230 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1720 260 0 0 {name=l55 lab=vdd}
T {off switch, min L} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MO1 L=2 W=4 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l56 lab=itail}
C {lab_pin.sym} 1980 260 0 1 {name=l57 lab=vn}
C {lab_pin.sym} 2020 290 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2020 260 0 0 {name=l59 lab=vss}
T {40x MN1, 400 uA into the tail diode} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 260 0 0 {name=MO2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 0 {name=l60 lab=ishift}
C {lab_pin.sym} 2280 260 0 1 {name=l61 lab=vp}
C {lab_pin.sym} 2320 230 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2320 260 0 0 {name=l63 lab=vdd}
T {1x MP2} 2340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MO3 L=1 W=16 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l64 lab=ibuf}
C {lab_pin.sym} 180 520 0 1 {name=l65 lab=vp}
C {lab_pin.sym} 220 490 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 220 520 0 0 {name=l67 lab=vdd}
T {10x MP2} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 520 0 0 {name=MO4 L=1 W=16 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 550 0 0 {name=l68 lab=ipre}
C {lab_pin.sym} 480 520 0 1 {name=l69 lab=vp}
C {lab_pin.sym} 520 490 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 520 520 0 0 {name=l71 lab=vdd}
T {10x MP2} 540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 520 0 0 {name=MV1 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 550 0 0 {name=l72 lab=vtop}
C {lab_pin.sym} 780 520 0 1 {name=l73 lab=enb}
C {lab_pin.sym} 820 490 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 820 520 0 0 {name=l75 lab=vdd}
T {Ron under 0.5% of RV1} 840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 520 0 0 {name=RV1 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 490 0 0 {name=l76 lab=vtop}
C {lab_pin.sym} 1100 550 0 0 {name=l77 lab=vmid}
C {lab_pin.sym} 1080 520 0 1 {name=l78 lab=vss}
T {about 50k, 18 uA in the divider} 1140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 520 0 0 {name=RV2 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 490 0 0 {name=l79 lab=vmid}
C {lab_pin.sym} 1400 550 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1380 520 0 1 {name=l81 lab=vss}
T {matches RV1} 1440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 520 0 0 {name=CV model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l82 lab=vmid}
C {lab_pin.sym} 1700 550 0 0 {name=l83 lab=vss}
T {0.8 pF holds vmid on preset steps} 1740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=MT L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l84 lab=tail}
C {lab_pin.sym} 1980 520 0 1 {name=l85 lab=vn}
C {lab_pin.sym} 2020 550 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2020 520 0 0 {name=l87 lab=vss}
T {10 uA tail} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 520 0 0 {name=MA L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 490 0 0 {name=l88 lab=od}
C {lab_pin.sym} 2280 520 0 1 {name=l89 lab=vx}
C {lab_pin.sym} 2320 550 0 0 {name=l90 lab=tail}
C {lab_pin.sym} 2320 520 0 0 {name=l91 lab=vss}
T {lvt for input range at 0.85 V} 2340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 780 0 0 {name=MB L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l92 lab=og}
C {lab_pin.sym} 180 780 0 1 {name=l93 lab=vmid}
C {lab_pin.sym} 220 810 0 0 {name=l94 lab=tail}
C {lab_pin.sym} 220 780 0 0 {name=l95 lab=vss}
T {matches MA} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 780 0 0 {name=MLA L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 810 0 0 {name=l96 lab=od}
C {lab_pin.sym} 480 780 0 1 {name=l97 lab=od}
C {lab_pin.sym} 520 750 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 520 780 0 0 {name=l99 lab=vdd}
T {Vsg near MR for low offset} 540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=MLB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 810 0 0 {name=l100 lab=og}
C {lab_pin.sym} 780 780 0 1 {name=l101 lab=od}
C {lab_pin.sym} 820 750 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l103 lab=vdd}
T {matches MLA} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 780 0 0 {name=MR L=2 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 810 0 0 {name=l104 lab=vx}
C {lab_pin.sym} 1080 780 0 1 {name=l105 lab=og}
C {lab_pin.sym} 1120 750 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1120 780 0 0 {name=l107 lab=vdd}
T {L 2 so iref holds over the load range} 1140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=MO5 L=2 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 810 0 0 {name=l108 lab=iref}
C {lab_pin.sym} 1380 780 0 1 {name=l109 lab=og}
C {lab_pin.sym} 1420 750 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1420 780 0 0 {name=l111 lab=vdd}
T {1x MR} 1440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 780 0 0 {name=MO6 L=2 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 810 0 0 {name=l112 lab=ipk}
C {lab_pin.sym} 1680 780 0 1 {name=l113 lab=og}
C {lab_pin.sym} 1720 750 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1720 780 0 0 {name=l115 lab=vdd}
T {1x MR, peakdet threshold tracks vmid} 1740 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 780 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 750 0 0 {name=l116 lab=og}
C {lab_pin.sym} 2000 810 0 0 {name=l117 lab=vdd}
T {dominant pole of the vmid loop} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 780 0 0 {name=RREF1 L=41.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 750 0 0 {name=l118 lab=vx}
C {lab_pin.sym} 2300 810 0 0 {name=l119 lab=rr1}
C {lab_pin.sym} 2280 780 0 1 {name=l120 lab=vss}
T {R1 unit of lf, 9 in series for 10 uA} 2340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1040 0 0 {name=RREF2 L=41.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1010 0 0 {name=l121 lab=rr1}
C {lab_pin.sym} 200 1070 0 0 {name=l122 lab=rr2}
C {lab_pin.sym} 180 1040 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 1040 0 0 {name=RREF3 L=41.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1010 0 0 {name=l124 lab=rr2}
C {lab_pin.sym} 500 1070 0 0 {name=l125 lab=rr3}
C {lab_pin.sym} 480 1040 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1040 0 0 {name=RREF4 L=41.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1010 0 0 {name=l127 lab=rr3}
C {lab_pin.sym} 800 1070 0 0 {name=l128 lab=rr4}
C {lab_pin.sym} 780 1040 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 1040 0 0 {name=RREF5 L=41.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 1010 0 0 {name=l130 lab=rr4}
C {lab_pin.sym} 1100 1070 0 0 {name=l131 lab=rr5}
C {lab_pin.sym} 1080 1040 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1040 0 0 {name=RREF6 L=41.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1010 0 0 {name=l133 lab=rr5}
C {lab_pin.sym} 1400 1070 0 0 {name=l134 lab=rr6}
C {lab_pin.sym} 1380 1040 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 1040 0 0 {name=RREF7 L=41.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1010 0 0 {name=l136 lab=rr6}
C {lab_pin.sym} 1700 1070 0 0 {name=l137 lab=rr7}
C {lab_pin.sym} 1680 1040 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 1040 0 0 {name=RREF8 L=41.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1010 0 0 {name=l139 lab=rr7}
C {lab_pin.sym} 2000 1070 0 0 {name=l140 lab=rr8}
C {lab_pin.sym} 1980 1040 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 1040 0 0 {name=RREF9 L=41.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1010 0 0 {name=l142 lab=rr8}
C {lab_pin.sym} 2300 1070 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2280 1040 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MW1 L=1 W=16 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l145 lab=vvar}
C {lab_pin.sym} 180 1300 0 1 {name=l146 lab=vp}
C {lab_pin.sym} 220 1270 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 220 1300 0 0 {name=l148 lab=vdd}
T {70 uA pull-up, recharges the varactor wells in about 5 ns} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1300 0 0 {name=MW2 L=0.15 W=5 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1330 0 0 {name=l149 lab=vwd}
C {lab_pin.sym} 480 1300 0 1 {name=l150 lab=vmid}
C {lab_pin.sym} 520 1270 0 0 {name=l151 lab=vvar}
C {lab_pin.sym} 520 1300 0 0 {name=l152 lab=vvar}
T {7 units at 10 uA each, the varactor sections step 0.50 and 0.84 V below vvar, sinks vvar steps as a follower} 540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MW3 L=1 W=8 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l153 lab=vwd}
C {lab_pin.sym} 780 1300 0 1 {name=l154 lab=vwd}
C {lab_pin.sym} 820 1330 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l156 lab=vss}
T {7x, keeps MW2 Vds near its Vgs, as in a diode} 840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1300 0 0 {name=CW model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 0 {name=l157 lab=vvar}
C {lab_pin.sym} 1100 1330 0 0 {name=l158 lab=vss}
T {bypass for the varactor bias} 1140 1340 0 0 0.2 0.2 {}
C {capa.sym} 1400 1300 0 0 {name=Cwitail value=20f m=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l159 lab=itail}
C {lab_pin.sym} 1400 1330 0 0 {name=l160 lab=vss}
T {estimated wire load, long route} 1440 1340 0 0 0.2 0.2 {}
C {capa.sym} 1700 1300 0 0 {name=Cwishift value=20f m=1}
C {lab_pin.sym} 1700 1270 0 0 {name=l161 lab=ishift}
C {lab_pin.sym} 1700 1330 0 0 {name=l162 lab=vss}
T {estimated wire load, long route} 1740 1340 0 0 0.2 0.2 {}
C {capa.sym} 2000 1300 0 0 {name=Cwibuf value=20f m=1}
C {lab_pin.sym} 2000 1270 0 0 {name=l163 lab=ibuf}
C {lab_pin.sym} 2000 1330 0 0 {name=l164 lab=vss}
T {estimated wire load, long route} 2040 1340 0 0 0.2 0.2 {}
C {capa.sym} 2300 1300 0 0 {name=Cwipre value=20f m=1}
C {lab_pin.sym} 2300 1270 0 0 {name=l165 lab=ipre}
C {lab_pin.sym} 2300 1330 0 0 {name=l166 lab=vss}
T {estimated wire load, long route} 2340 1340 0 0 0.2 0.2 {}
C {capa.sym} 200 1560 0 0 {name=Cwiref value=20f m=1}
C {lab_pin.sym} 200 1530 0 0 {name=l167 lab=iref}
C {lab_pin.sym} 200 1590 0 0 {name=l168 lab=vss}
T {estimated wire load, long route} 240 1600 0 0 0.2 0.2 {}
C {capa.sym} 500 1560 0 0 {name=Cwipk value=20f m=1}
C {lab_pin.sym} 500 1530 0 0 {name=l169 lab=ipk}
C {lab_pin.sym} 500 1590 0 0 {name=l170 lab=vss}
T {estimated wire load, long route} 540 1600 0 0 0.2 0.2 {}
C {capa.sym} 800 1560 0 0 {name=Cwvmid value=20f m=1}
C {lab_pin.sym} 800 1530 0 0 {name=l171 lab=vmid}
C {lab_pin.sym} 800 1590 0 0 {name=l172 lab=vss}
T {estimated wire load, long route} 840 1600 0 0 0.2 0.2 {}
C {capa.sym} 1100 1560 0 0 {name=Cwvvar value=20f m=1}
C {lab_pin.sym} 1100 1530 0 0 {name=l173 lab=vvar}
C {lab_pin.sym} 1100 1590 0 0 {name=l174 lab=vss}
T {estimated wire load, long route} 1140 1600 0 0 0.2 0.2 {}
