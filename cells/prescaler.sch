v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1600 -100 0 0 {name=p1 lab=tank_p}
C {ipin.sym} -1600 100 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -1600 -280 0 0 {name=p3 lab=mc}
C {opin.sym} 4480 1100 0 0 {name=p4 lab=pout}
C {ipin.sym} -1600 250 0 0 {name=p5 lab=ipre}
C {iopin.sym} -1600 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1600 420 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1120 300 0 0 {name=MB0 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror unit, Vov 0.2 for tail headroom} -1080 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1250 -100 3 0 {name=CC1 model=cap_mim_m3_1 W=14.0 L=14.0 MF=1 spiceprefix=X}
T {400 fF, clock gates biased above the tank CM} -1580 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1250 100 3 0 {name=CC2 model=cap_mim_m3_1 W=14.0 L=14.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1100 -50 2 0 {name=RB1 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
T {20 kohm, corner 20 MHz with CC} -1090 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1100 50 0 0 {name=RB2 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -800 -60 0 0 {name=RV1 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
T {vck about 0.7 vdd, tail Vds 0.35} -780 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -800 60 0 0 {name=RV2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 60 0 0 {name=CV model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {vck bypass} -680 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 300 0 0 {name=MT_m1 L=0.5 W=8 nf=2 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.9 mA tail} 100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 170 0 0 {name=MC1_m1 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock pair 12 um, narrow switching window at 0.5 V drive} -480 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 170 0 0 {name=MC2_m1 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 40 0 0 {name=MD1_m1 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {track weaker than hold, no race at a slow crossing} -480 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=MD2_m1 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -60 0 0 {name=MD3_m1 L=0.15 W=10 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 40 0 0 {name=MD4_m1 L=0.15 W=10 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 40 0 0 {name=MH1_m1 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold pair 12 um, gm R about 2} -480 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 40 0 0 {name=MH2_m1 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 440 -300 0 0 {name=RL1_m1 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
T {load for 0.4 V swing at 0.9 mA} 220 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -380 -300 0 0 {name=RL2_m1 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 540 -180 0 0 {name=Cw1_m1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 550 -120 0 0 0.2 0.2 {}
C {capa.sym} -480 -130 0 0 {name=Cw2_m1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} -600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MT_s1 L=0.5 W=8 nf=2 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.9 mA tail} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 170 0 0 {name=MC1_s1 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock pair 12 um, narrow switching window at 0.5 V drive} 720 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 170 0 0 {name=MC2_s1 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 40 0 0 {name=MD1_s1 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {track weaker than hold, no race at a slow crossing} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 40 0 0 {name=MD2_s1 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 40 0 0 {name=MH1_s1 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold pair 12 um, gm R about 2} 720 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 40 0 0 {name=MH2_s1 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1440 -300 0 0 {name=RL1_s1 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
T {load for 0.4 V swing at 0.9 mA} 1220 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -300 0 0 {name=RL2_s1 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 1540 -180 0 0 {name=Cw1_s1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 1550 -120 0 0 0.2 0.2 {}
C {capa.sym} 720 -130 0 0 {name=Cw2_s1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MT_m2 L=0.5 W=8 nf=2 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.9 mA tail} 2140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 170 0 0 {name=MC1_m2 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock pair 12 um, narrow switching window at 0.5 V drive} 1720 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 170 0 0 {name=MC2_m2 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 40 0 0 {name=MD1_m2 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {track weaker than hold, no race at a slow crossing} 1720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 40 0 0 {name=MD2_m2 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 40 0 0 {name=MH1_m2 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold pair 12 um, gm R about 2} 1720 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 40 0 0 {name=MH2_m2 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2440 -300 0 0 {name=RL1_m2 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
T {load for 0.4 V swing at 0.9 mA} 2220 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 -300 0 0 {name=RL2_m2 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 2540 -180 0 0 {name=Cw1_m2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 2550 -120 0 0 0.2 0.2 {}
C {capa.sym} 1720 -130 0 0 {name=Cw2_m2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MT_s2 L=0.5 W=8 nf=2 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.9 mA tail} 240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1370 0 0 {name=MC1_s2 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock pair 12 um, narrow switching window at 0.5 V drive} -180 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1370 0 0 {name=MC2_s2 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 1240 0 0 {name=MD1_s2 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {track weaker than hold, no race at a slow crossing} -180 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1240 0 0 {name=MD2_s2 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1240 0 0 {name=MH1_s2 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold pair 12 um, gm R about 2} -180 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1240 0 0 {name=MH2_s2 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 540 900 0 0 {name=RL1_s2 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
T {load for 0.4 V swing at 0.9 mA} 320 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 900 0 0 {name=RL2_s2 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 640 1020 0 0 {name=Cw1_s2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 650 1080 0 0 0.2 0.2 {}
C {capa.sym} -180 1070 0 0 {name=Cw2_s2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} -300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1500 0 0 {name=MT_m3 L=0.5 W=8 nf=2 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.9 mA tail} 1400 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1370 0 0 {name=MC1_m3 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock pair 12 um, narrow switching window at 0.5 V drive} 820 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 1370 0 0 {name=MC2_m3 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1140 0 0 {name=MD1_m3 L=0.15 W=10 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {track weaker than hold, no race at a slow crossing} 820 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1240 0 0 {name=MD2_m3 L=0.15 W=10 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1240 0 0 {name=MD3_m3 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1240 0 0 {name=MD4_m3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 1240 0 0 {name=MH1_m3 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold pair 12 um, gm R about 2} 820 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 1240 0 0 {name=MH2_m3 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1740 900 0 0 {name=RL1_m3 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
T {load for 0.4 V swing at 0.9 mA} 1520 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 900 0 0 {name=RL2_m3 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 1840 1020 0 0 {name=Cw1_m3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 1850 1080 0 0 0.2 0.2 {}
C {capa.sym} 820 1070 0 0 {name=Cw2_m3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 700 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MT_s3 L=0.5 W=8 nf=2 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.9 mA tail} 2440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1370 0 0 {name=MC1_s3 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clock pair 12 um, narrow switching window at 0.5 V drive} 2020 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 1370 0 0 {name=MC2_s3 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1240 0 0 {name=MD1_s3 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {track weaker than hold, no race at a slow crossing} 2020 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1240 0 0 {name=MD2_s3 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 1240 0 0 {name=MH1_s3 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hold pair 12 um, gm R about 2} 2020 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 1240 0 0 {name=MH2_s3 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2740 900 0 0 {name=RL1_s3 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
T {load for 0.4 V swing at 0.9 mA} 2520 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 900 0 0 {name=RL2_s3 W=1.41 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 2840 1020 0 0 {name=Cw1_s3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 2850 1080 0 0 0.2 0.2 {}
C {capa.sym} 2020 1070 0 0 {name=Cw2_s3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 1900 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1420 -340 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mc inverter} -1580 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1420 -220 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1240 0 0 {name=MA5 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {differential stage rejects the latch CM bumps} 3000 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1240 0 1 {name=MA6 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 1370 0 0 {name=MT_a L=0.5 W=8 nf=2 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.4 mA} 3420 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 1000 0 1 {name=RC1 W=0.35 L=1.6 model=res_high_po spiceprefix=X mult=1}
T {2.5 kohm, 1 V swing into the inverter} 3520 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3300 1000 0 0 {name=RC2 W=0.35 L=1.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3650 1100 3 0 {name=CA model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
T {80 fF, ac coupled because b_p sits at 1.3 V} 3550 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3770 1260 1 0 {name=RA W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
T {100 kohm self bias, corner 120 MHz} 3520 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 1040 0 0 {name=MA1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {self-biased inverter, gain 5} 3810 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 1160 0 0 {name=MA2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4020 1040 0 0 {name=MV1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {edge restore} 4010 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 1160 0 0 {name=MV2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1040 0 0 {name=MV3 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 30 fF of counter clocks} 4250 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1160 0 0 {name=MV4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 4340 1160 0 0 {name=Cw_pout m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 4360 1220 0 0 0.2 0.2 {}
N -1600 -100 -1280 -100 {}
N -1600 100 -1280 100 {}
N -1220 -100 -1100 -100 {}
N -1100 -100 -1020 -100 {}
N -1220 100 -1100 100 {}
N -1100 100 -1020 100 {}
N -1100 -100 -1100 -80 {}
N -1100 100 -1100 80 {}
N -1100 -20 -1100 0 {}
N -1100 0 -1100 20 {}
N -1100 0 -800 0 {}
N -800 0 -700 0 {}
N -800 -30 -800 0 {}
N -800 0 -800 30 {}
N -800 -90 -800 -420 {}
N -800 90 -800 420 {}
N -700 0 -700 30 {}
N -700 90 -700 420 {}
N -1600 250 -1160 250 {}
N -1160 250 -1100 250 {}
N -1100 250 -1100 270 {}
N -1140 300 -1160 300 {}
N -1160 300 -1160 250 {}
N -1100 330 -1100 420 {}
N -1100 300 -1050 300 {}
N -1400 -370 -1400 -420 {}
N -1440 -340 -1460 -340 {}
N -1460 -340 -1460 -280 {}
N -1460 -280 -1460 -220 {}
N -1460 -220 -1440 -220 {}
N -1600 -280 -1460 -280 {}
N -1400 -310 -1400 -280 {}
N -1400 -280 -1400 -250 {}
N -1400 -280 -1320 -280 {}
N -1400 -340 -1350 -340 {}
N -1400 -220 -1350 -220 {}
N -380 -330 -380 -420 {}
N 440 -330 440 -420 {}
N -380 -270 -380 -160 {}
N -380 -160 -380 -90 {}
N -380 -30 -380 -10 {}
N -380 -10 -380 10 {}
N -180 10 -180 -210 {}
N 20 10 20 -210 {}
N -380 -60 -330 -60 {}
N -380 40 -330 40 {}
N -180 40 -130 40 {}
N 20 40 70 40 {}
N 240 10 240 -160 {}
N 440 -270 440 -210 {}
N 440 -210 440 10 {}
N 200 -210 200 40 {}
N 240 -160 370 -160 {}
N 370 -160 370 40 {}
N 370 40 400 40 {}
N 240 40 290 40 {}
N 440 40 490 40 {}
N -480 -160 -380 -160 {}
N -380 -160 240 -160 {}
N -180 -210 20 -210 {}
N 20 -210 200 -210 {}
N 200 -210 440 -210 {}
N 440 -210 540 -210 {}
N -380 70 -380 100 {}
N -180 70 -180 100 {}
N 20 70 20 100 {}
N -380 100 -180 100 {}
N -180 100 20 100 {}
N 240 70 240 100 {}
N 240 100 340 100 {}
N 340 100 440 100 {}
N 440 100 440 70 {}
N -180 140 -180 100 {}
N 340 140 340 100 {}
N -180 200 -180 240 {}
N -180 240 80 240 {}
N 80 240 340 240 {}
N 340 240 340 200 {}
N 80 240 80 270 {}
N 80 330 80 420 {}
N -180 170 -130 170 {}
N 340 170 390 170 {}
N 80 300 130 300 {}
N 820 -330 820 -420 {}
N 1440 -330 1440 -420 {}
N 820 -270 820 -160 {}
N 820 -160 820 10 {}
N 1020 10 1020 -210 {}
N 820 40 870 40 {}
N 1020 40 1070 40 {}
N 1240 10 1240 -160 {}
N 1440 -270 1440 -210 {}
N 1440 -210 1440 10 {}
N 1200 -210 1200 40 {}
N 1240 -160 1370 -160 {}
N 1370 -160 1370 40 {}
N 1370 40 1400 40 {}
N 1240 40 1290 40 {}
N 1440 40 1490 40 {}
N 720 -160 820 -160 {}
N 820 -160 1240 -160 {}
N 1020 -210 1200 -210 {}
N 1200 -210 1440 -210 {}
N 1440 -210 1540 -210 {}
N 820 70 820 100 {}
N 1020 70 1020 100 {}
N 820 100 920 100 {}
N 920 100 1020 100 {}
N 1240 70 1240 100 {}
N 1240 100 1340 100 {}
N 1340 100 1440 100 {}
N 1440 100 1440 70 {}
N 920 140 920 100 {}
N 1340 140 1340 100 {}
N 920 200 920 240 {}
N 920 240 1120 240 {}
N 1120 240 1340 240 {}
N 1340 240 1340 200 {}
N 1120 240 1120 270 {}
N 1120 330 1120 420 {}
N 920 170 970 170 {}
N 1340 170 1390 170 {}
N 1120 300 1170 300 {}
N 1820 -330 1820 -420 {}
N 2440 -330 2440 -420 {}
N 1820 -270 1820 -160 {}
N 1820 -160 1820 10 {}
N 2020 10 2020 -210 {}
N 1820 40 1870 40 {}
N 2020 40 2070 40 {}
N 2240 10 2240 -160 {}
N 2440 -270 2440 -210 {}
N 2440 -210 2440 10 {}
N 2200 -210 2200 40 {}
N 2240 -160 2370 -160 {}
N 2370 -160 2370 40 {}
N 2370 40 2400 40 {}
N 2240 40 2290 40 {}
N 2440 40 2490 40 {}
N 1720 -160 1820 -160 {}
N 1820 -160 2240 -160 {}
N 2020 -210 2200 -210 {}
N 2200 -210 2440 -210 {}
N 2440 -210 2540 -210 {}
N 1820 70 1820 100 {}
N 2020 70 2020 100 {}
N 1820 100 1920 100 {}
N 1920 100 2020 100 {}
N 2240 70 2240 100 {}
N 2240 100 2340 100 {}
N 2340 100 2440 100 {}
N 2440 100 2440 70 {}
N 1920 140 1920 100 {}
N 2340 140 2340 100 {}
N 1920 200 1920 240 {}
N 1920 240 2120 240 {}
N 2120 240 2340 240 {}
N 2340 240 2340 200 {}
N 2120 240 2120 270 {}
N 2120 330 2120 420 {}
N 1920 170 1970 170 {}
N 2340 170 2390 170 {}
N 2120 300 2170 300 {}
N -80 870 -80 780 {}
N 540 870 540 780 {}
N -80 930 -80 1040 {}
N -80 1040 -80 1210 {}
N 120 1210 120 990 {}
N -80 1240 -30 1240 {}
N 120 1240 170 1240 {}
N 340 1210 340 1040 {}
N 540 930 540 990 {}
N 540 990 540 1210 {}
N 300 990 300 1240 {}
N 340 1040 470 1040 {}
N 470 1040 470 1240 {}
N 470 1240 500 1240 {}
N 340 1240 390 1240 {}
N 540 1240 590 1240 {}
N -180 1040 -80 1040 {}
N -80 1040 340 1040 {}
N 120 990 300 990 {}
N 300 990 540 990 {}
N 540 990 640 990 {}
N -80 1270 -80 1300 {}
N 120 1270 120 1300 {}
N -80 1300 20 1300 {}
N 20 1300 120 1300 {}
N 340 1270 340 1300 {}
N 340 1300 440 1300 {}
N 440 1300 540 1300 {}
N 540 1300 540 1270 {}
N 20 1340 20 1300 {}
N 440 1340 440 1300 {}
N 20 1400 20 1440 {}
N 20 1440 220 1440 {}
N 220 1440 440 1440 {}
N 440 1440 440 1400 {}
N 220 1440 220 1470 {}
N 220 1530 220 1620 {}
N 20 1370 70 1370 {}
N 440 1370 490 1370 {}
N 220 1500 270 1500 {}
N 920 870 920 780 {}
N 1740 870 1740 780 {}
N 920 930 920 1040 {}
N 920 1040 920 1110 {}
N 920 1170 920 1190 {}
N 920 1190 920 1210 {}
N 1120 1210 1120 990 {}
N 1320 1210 1320 990 {}
N 920 1140 970 1140 {}
N 920 1240 970 1240 {}
N 1120 1240 1170 1240 {}
N 1320 1240 1370 1240 {}
N 1540 1210 1540 1040 {}
N 1740 930 1740 990 {}
N 1740 990 1740 1210 {}
N 1500 990 1500 1240 {}
N 1540 1040 1670 1040 {}
N 1670 1040 1670 1240 {}
N 1670 1240 1700 1240 {}
N 1540 1240 1590 1240 {}
N 1740 1240 1790 1240 {}
N 820 1040 920 1040 {}
N 920 1040 1540 1040 {}
N 1120 990 1320 990 {}
N 1320 990 1500 990 {}
N 1500 990 1740 990 {}
N 1740 990 1840 990 {}
N 920 1270 920 1300 {}
N 1120 1270 1120 1300 {}
N 1320 1270 1320 1300 {}
N 920 1300 1120 1300 {}
N 1120 1300 1320 1300 {}
N 1540 1270 1540 1300 {}
N 1540 1300 1640 1300 {}
N 1640 1300 1740 1300 {}
N 1740 1300 1740 1270 {}
N 1120 1340 1120 1300 {}
N 1640 1340 1640 1300 {}
N 1120 1400 1120 1440 {}
N 1120 1440 1380 1440 {}
N 1380 1440 1640 1440 {}
N 1640 1440 1640 1400 {}
N 1380 1440 1380 1470 {}
N 1380 1530 1380 1620 {}
N 1120 1370 1170 1370 {}
N 1640 1370 1690 1370 {}
N 1380 1500 1430 1500 {}
N 2120 870 2120 780 {}
N 2740 870 2740 780 {}
N 2120 930 2120 1040 {}
N 2120 1040 2120 1210 {}
N 2320 1210 2320 990 {}
N 2120 1240 2170 1240 {}
N 2320 1240 2370 1240 {}
N 2540 1210 2540 1040 {}
N 2740 930 2740 990 {}
N 2740 990 2740 1210 {}
N 2500 990 2500 1240 {}
N 2540 1040 2670 1040 {}
N 2670 1040 2670 1240 {}
N 2670 1240 2700 1240 {}
N 2540 1240 2590 1240 {}
N 2740 1240 2790 1240 {}
N 2020 1040 2120 1040 {}
N 2120 1040 2540 1040 {}
N 2320 990 2500 990 {}
N 2500 990 2740 990 {}
N 2740 990 2840 990 {}
N 2120 1270 2120 1300 {}
N 2320 1270 2320 1300 {}
N 2120 1300 2220 1300 {}
N 2220 1300 2320 1300 {}
N 2540 1270 2540 1300 {}
N 2540 1300 2640 1300 {}
N 2640 1300 2740 1300 {}
N 2740 1300 2740 1270 {}
N 2220 1340 2220 1300 {}
N 2640 1340 2640 1300 {}
N 2220 1400 2220 1440 {}
N 2220 1440 2420 1440 {}
N 2420 1440 2640 1440 {}
N 2640 1440 2640 1400 {}
N 2420 1440 2420 1470 {}
N 2420 1530 2420 1620 {}
N 2220 1370 2270 1370 {}
N 2640 1370 2690 1370 {}
N 2420 1500 2470 1500 {}
N 3300 970 3300 780 {}
N 3500 970 3500 780 {}
N 3300 1030 3300 1100 {}
N 3300 1100 3300 1210 {}
N 3500 1030 3500 1100 {}
N 3500 1100 3500 1210 {}
N 3300 1270 3300 1300 {}
N 3300 1300 3400 1300 {}
N 3400 1300 3500 1300 {}
N 3500 1300 3500 1270 {}
N 3400 1300 3400 1340 {}
N 3400 1400 3400 1620 {}
N 3300 1240 3340 1240 {}
N 3500 1240 3460 1240 {}
N 3400 1370 3450 1370 {}
N 3500 1100 3620 1100 {}
N 3680 1100 3740 1100 {}
N 3760 1040 3740 1040 {}
N 3740 1040 3740 1100 {}
N 3740 1100 3740 1160 {}
N 3740 1160 3760 1160 {}
N 3740 1160 3740 1260 {}
N 3800 1070 3800 1100 {}
N 3800 1100 3800 1130 {}
N 3800 1260 3860 1260 {}
N 3860 1260 3860 1100 {}
N 3800 1100 3860 1100 {}
N 3860 1100 3960 1100 {}
N 3800 1010 3800 980 {}
N 3800 1040 3850 1040 {}
N 3800 1160 3850 1160 {}
N 4000 1040 4000 1100 {}
N 4000 1100 4000 1160 {}
N 3960 1100 4000 1100 {}
N 4040 1070 4040 1100 {}
N 4040 1100 4040 1130 {}
N 4040 1100 4140 1100 {}
N 4040 1010 4040 780 {}
N 4040 1190 4040 1620 {}
N 4040 1040 4090 1040 {}
N 4040 1160 4090 1160 {}
N 4180 1040 4180 1100 {}
N 4180 1100 4180 1160 {}
N 4140 1100 4180 1100 {}
N 4220 1070 4220 1100 {}
N 4220 1100 4220 1130 {}
N 4220 1100 4340 1100 {}
N 4220 1010 4220 780 {}
N 4220 1190 4220 1620 {}
N 4220 1040 4270 1040 {}
N 4220 1160 4270 1160 {}
N 4340 1100 4340 1130 {}
N 4340 1100 4480 1100 {}
N -1600 -420 -1400 -420 {}
N -1400 -420 -800 -420 {}
N -800 -420 -380 -420 {}
N -380 -420 440 -420 {}
N 440 -420 820 -420 {}
N 820 -420 1440 -420 {}
N 1440 -420 1820 -420 {}
N 1820 -420 2440 -420 {}
N -200 780 -80 780 {}
N -80 780 540 780 {}
N 540 780 920 780 {}
N 920 780 1740 780 {}
N 1740 780 2120 780 {}
N 2120 780 2740 780 {}
N 2740 780 3300 780 {}
N 3300 780 3500 780 {}
N 3500 780 4040 780 {}
N 4040 780 4220 780 {}
N -1600 420 -1100 420 {}
N -1100 420 -800 420 {}
N -800 420 -700 420 {}
N -700 420 80 420 {}
N 80 420 1120 420 {}
N 1120 420 2120 420 {}
N -200 1620 220 1620 {}
N 220 1620 1380 1620 {}
N 1380 1620 2420 1620 {}
N 2420 1620 3400 1620 {}
N 3400 1620 4040 1620 {}
N 4040 1620 4220 1620 {}
C {lab_pin.sym} -1020 -100 0 1 {name=l1 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} -1020 100 0 1 {name=l2 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} -1080 -50 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1120 50 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 -60 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 60 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1050 300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1400 -190 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 -280 0 1 {name=l9 sig_type=std_logic lab=mcb}
C {lab_pin.sym} -1350 -340 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1350 -220 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -60 0 0 {name=l14 sig_type=std_logic lab=q2n}
C {lab_pin.sym} -330 -60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 40 0 0 {name=l16 sig_type=std_logic lab=q3n}
C {lab_pin.sym} -330 40 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 40 0 0 {name=l18 sig_type=std_logic lab=q2p}
C {lab_pin.sym} -130 40 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=l20 sig_type=std_logic lab=q3p}
C {lab_pin.sym} 70 40 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 40 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 40 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -160 0 0 {name=l24 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 540 -210 0 1 {name=l25 sig_type=std_logic lab=m1p}
C {lab_pin.sym} -480 -100 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -150 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 170 0 0 {name=l28 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} -130 170 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 170 0 0 {name=l30 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 390 170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 300 0 0 {name=l32 sig_type=std_logic lab=ipre}
C {lab_pin.sym} 130 300 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -300 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 40 0 0 {name=l36 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 870 40 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 40 0 0 {name=l38 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 1070 40 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1290 40 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -160 0 0 {name=l42 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1540 -210 0 1 {name=l43 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 720 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -150 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 170 0 0 {name=l46 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 970 170 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 170 0 0 {name=l48 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1390 170 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 300 0 0 {name=l50 sig_type=std_logic lab=ipre}
C {lab_pin.sym} 1170 300 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -300 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 40 0 0 {name=l54 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1870 40 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 40 0 0 {name=l56 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 2070 40 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2290 40 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2490 40 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -160 0 0 {name=l60 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 2540 -210 0 1 {name=l61 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1720 -100 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -150 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 170 0 0 {name=l64 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1970 170 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 170 0 0 {name=l66 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 2390 170 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 300 0 0 {name=l68 sig_type=std_logic lab=ipre}
C {lab_pin.sym} 2170 300 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 900 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 900 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 1240 0 0 {name=l72 sig_type=std_logic lab=m2p}
C {lab_pin.sym} -30 1240 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1240 0 0 {name=l74 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 170 1240 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 390 1240 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 590 1240 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1040 0 0 {name=l78 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 640 990 0 1 {name=l79 sig_type=std_logic lab=q2p}
C {lab_pin.sym} -180 1100 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1050 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1370 0 0 {name=l82 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 70 1370 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1370 0 0 {name=l84 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 490 1370 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1500 0 0 {name=l86 sig_type=std_logic lab=ipre}
C {lab_pin.sym} 270 1500 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 900 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 900 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1140 0 0 {name=l90 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 970 1140 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1240 0 0 {name=l92 sig_type=std_logic lab=mc}
C {lab_pin.sym} 970 1240 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1240 0 0 {name=l94 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1170 1240 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1240 0 0 {name=l96 sig_type=std_logic lab=mcb}
C {lab_pin.sym} 1370 1240 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1590 1240 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1790 1240 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1040 0 0 {name=l100 sig_type=std_logic lab=m3n}
C {lab_pin.sym} 1840 990 0 1 {name=l101 sig_type=std_logic lab=m3p}
C {lab_pin.sym} 820 1100 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1050 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1370 0 0 {name=l104 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1170 1370 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1370 0 0 {name=l106 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1690 1370 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1500 0 0 {name=l108 sig_type=std_logic lab=ipre}
C {lab_pin.sym} 1430 1500 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 900 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 900 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1240 0 0 {name=l112 sig_type=std_logic lab=m3p}
C {lab_pin.sym} 2170 1240 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1240 0 0 {name=l114 sig_type=std_logic lab=m3n}
C {lab_pin.sym} 2370 1240 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2590 1240 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2790 1240 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1040 0 0 {name=l118 sig_type=std_logic lab=q3n}
C {lab_pin.sym} 2840 990 0 1 {name=l119 sig_type=std_logic lab=q3p}
C {lab_pin.sym} 2020 1100 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 1050 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1370 0 0 {name=l122 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 2270 1370 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 1370 0 0 {name=l124 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2690 1370 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1500 0 0 {name=l126 sig_type=std_logic lab=ipre}
C {lab_pin.sym} 2470 1500 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 1240 0 0 {name=l128 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 3540 1240 0 1 {name=l129 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 3360 1370 0 0 {name=l130 sig_type=std_logic lab=ipre}
C {lab_pin.sym} 3280 1000 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 1240 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 1240 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3450 1370 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 980 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 1190 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 1240 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3850 1040 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3850 1160 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4090 1040 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4090 1160 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4270 1040 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4270 1160 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 1190 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 780 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 1620 0 0 {name=l147 sig_type=std_logic lab=vss}
T {prescaler: CML 4/5 divider, three master and slave latch pairs and a CML to CMOS converter} -1600 -560 0 0 0.5 0.5 {}
C {lab_wire.sym} -800 0 0 0 {name=w1 sig_type=std_logic lab=vck}
C {lab_wire.sym} -380 -10 0 0 {name=w2 sig_type=std_logic lab=x_m1}
C {lab_wire.sym} -180 100 0 0 {name=w3 sig_type=std_logic lab=ct_m1}
C {lab_wire.sym} 340 100 0 0 {name=w4 sig_type=std_logic lab=ch_m1}
C {lab_wire.sym} 80 240 0 0 {name=w5 sig_type=std_logic lab=t_m1}
C {lab_wire.sym} 920 100 0 0 {name=w6 sig_type=std_logic lab=ct_s1}
C {lab_wire.sym} 1340 100 0 0 {name=w7 sig_type=std_logic lab=ch_s1}
C {lab_wire.sym} 1120 240 0 0 {name=w8 sig_type=std_logic lab=t_s1}
C {lab_wire.sym} 1920 100 0 0 {name=w9 sig_type=std_logic lab=ct_m2}
C {lab_wire.sym} 2340 100 0 0 {name=w10 sig_type=std_logic lab=ch_m2}
C {lab_wire.sym} 2120 240 0 0 {name=w11 sig_type=std_logic lab=t_m2}
C {lab_wire.sym} 20 1300 0 0 {name=w12 sig_type=std_logic lab=ct_s2}
C {lab_wire.sym} 440 1300 0 0 {name=w13 sig_type=std_logic lab=ch_s2}
C {lab_wire.sym} 220 1440 0 0 {name=w14 sig_type=std_logic lab=t_s2}
C {lab_wire.sym} 920 1190 0 0 {name=w15 sig_type=std_logic lab=x_m3}
C {lab_wire.sym} 1120 1300 0 0 {name=w16 sig_type=std_logic lab=ct_m3}
C {lab_wire.sym} 1640 1300 0 0 {name=w17 sig_type=std_logic lab=ch_m3}
C {lab_wire.sym} 1380 1440 0 0 {name=w18 sig_type=std_logic lab=t_m3}
C {lab_wire.sym} 2220 1300 0 0 {name=w19 sig_type=std_logic lab=ct_s3}
C {lab_wire.sym} 2640 1300 0 0 {name=w20 sig_type=std_logic lab=ch_s3}
C {lab_wire.sym} 2420 1440 0 0 {name=w21 sig_type=std_logic lab=t_s3}
C {lab_wire.sym} 3300 1100 0 0 {name=w22 sig_type=std_logic lab=b_n}
C {lab_wire.sym} 3400 1300 0 0 {name=w23 sig_type=std_logic lab=a_t}
C {lab_wire.sym} 3500 1100 0 0 {name=w24 sig_type=std_logic lab=b_p}
C {lab_wire.sym} 3740 1100 0 0 {name=w25 sig_type=std_logic lab=a_i}
C {lab_wire.sym} 3860 1100 0 0 {name=w26 sig_type=std_logic lab=a_o}
C {lab_wire.sym} 4140 1100 0 0 {name=w27 sig_type=std_logic lab=v_1}
