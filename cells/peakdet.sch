v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=tank_p}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -200 300 0 0 {name=p3 lab=ipk}
C {ipin.sym} -200 60 0 0 {name=p4 lab=vmid}
C {ipin.sym} -200 200 0 0 {name=p5 lab=amp_sel}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=pk_clr}
C {opin.sym} 3750 100 0 0 {name=p7 lab=amp_ok}
C {iopin.sym} -200 -560 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 500 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 400 0 0 {name=MK L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ipk diode, L 4 for matching} 110 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MK1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 uA through the string, 2% match sets the threshold} 810 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 400 0 0 {name=MK2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 uA, matches the peak path} 2510 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -280 0 0 {name=MK3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 uA level shift bias} 1300 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -400 0 0 {name=MK4 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror, L 1} 1300 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -300 0 0 {name=MF1 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W 3 L 0.3 trades offset against tank load} 20 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -300 0 0 {name=MF2 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches MF1} 500 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -160 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {hold, 0.2 pF, settles in tens of ns} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -160 0 0 {name=MCL L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears the hold in a few ns} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -150 0 0 {name=RA L=115.1 model=res_high_po_1p41 spiceprefix=X mult=1}
T {amp_sel 0 at 55% of 0.84 V, 2.9 mV of assert amplitude per um} 830 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=RB L=28.2 model=res_high_po_1p41 spiceprefix=X mult=1}
T {amp_sel 1 adds this drop, 65%, 2.9 mV per um} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2760 -300 0 0 {name=RC1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
T {about 100k, light tank load} 2660 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -300 0 1 {name=RC2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
T {matches RC1} 2900 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 -180 0 0 {name=CCS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {filters the tank swing} 2910 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 -180 0 1 {name=MF3 L=0.3 W=3 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {two followers like the peak path} 2640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 140 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {select inverter, min L} 170 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 260 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {select inverter, min L} 170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -20 0 0 {name=MX1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tap switch, carries no DC} 880 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1230 -20 2 1 {name=MX2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tap switch, carries no DC} 1130 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 0 {name=MX3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tap switch, carries no DC} 880 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1230 160 2 1 {name=MX4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tap switch, carries no DC} 1130 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=ML1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.5 uA} 1580 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -300 0 1 {name=ML2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.5 uA} 2380 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -180 0 0 {name=ML3 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lifts 0.3 V inputs to about 1.2 V, area for offset} 1380 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -180 0 1 {name=ML4 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches ML3} 2225 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 400 0 0 {name=MC0 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA tail} 2010 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=MC1 L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {area for offset, weak inversion at 5 uA} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 100 0 1 {name=MC2 L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MC1} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -100 0 1 {name=MC3 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt keeps MC1 saturated at ff_cold, L 2 for offset} 1860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -100 0 0 {name=MC4 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MC3} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 -20 0 0 {name=MC5 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W/L of MC3 so the trip is near balance, small load on co} 2940 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 400 0 0 {name=MC6 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 uA, half the tail} 3310 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3480 40 0 0 {name=MC7 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the synchroniser flop} 3530 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3480 160 0 0 {name=MC8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the synchroniser flop} 3530 240 0 0 0.2 0.2 {}
C {capa.sym} 0 -240 0 0 {name=Cwp value=3f m=1}
T {estimated wire load} -170 -245 0 0 0.2 0.2 {}
C {capa.sym} 100 -410 2 0 {name=Cwn value=3f m=1}
T {estimated wire load} -170 -440 0 0 0.2 0.2 {}
C {capa.sym} 680 -160 0 0 {name=Cwpk value=2f m=1}
T {estimated wire load} 650 -75 0 0 0.2 0.2 {}
C {capa.sym} 3620 160 0 0 {name=Cwok value=10f m=1}
T {estimated wire load, route to the logic} 3640 210 0 0 0.2 0.2 {}
N -200 -560 3300 -560 {}
N 3300 -560 3500 -560 {}
N -200 500 100 500 {}
N 100 500 800 500 {}
N 800 500 2000 500 {}
N 2000 500 2500 500 {}
N 2500 500 3300 500 {}
N 3300 500 3500 500 {}
N -200 300 100 300 {}
N 100 300 100 340 {}
N 100 340 100 370 {}
N 60 400 40 400 {}
N 40 400 40 340 {}
N 40 340 100 340 {}
N 100 430 100 500 {}
N 100 400 160 400 {}
N 0 -300 0 -270 {}
N -200 -300 0 -300 {}
N 0 -300 240 -300 {}
N -200 -380 100 -380 {}
N 100 -380 420 -380 {}
N 420 -380 420 -300 {}
N 420 -300 440 -300 {}
N 280 -330 280 -560 {}
N 480 -330 480 -560 {}
N 280 -300 340 -300 {}
N 480 -300 540 -300 {}
N 280 -270 280 -220 {}
N 280 -220 380 -220 {}
N 380 -220 480 -220 {}
N 480 -220 580 -220 {}
N 580 -220 680 -220 {}
N 680 -220 800 -220 {}
N 480 -270 480 -220 {}
N 380 -220 380 -190 {}
N -200 -160 340 -160 {}
N 380 -130 380 -100 {}
N 380 -160 440 -160 {}
N 580 -220 580 -190 {}
N 680 -220 680 -190 {}
N 800 -220 800 -180 {}
N 800 -120 800 -90 {}
N 800 -90 800 -30 {}
N 800 430 800 500 {}
N 800 400 860 400 {}
N 800 30 800 100 {}
N 800 100 800 370 {}
N 450 110 450 80 {}
N 450 290 450 320 {}
N 410 140 390 140 {}
N 390 140 390 200 {}
N 390 200 390 260 {}
N 390 260 410 260 {}
N -200 200 390 200 {}
N 450 170 450 200 {}
N 450 200 450 230 {}
N 450 200 560 200 {}
N 450 140 510 140 {}
N 450 260 510 260 {}
N 800 -90 1000 -90 {}
N 1000 -90 1250 -90 {}
N 1000 -90 1000 -50 {}
N 1250 -90 1250 -50 {}
N 800 100 1000 100 {}
N 1000 100 1250 100 {}
N 1000 100 1000 130 {}
N 1250 100 1250 130 {}
N 1000 10 1000 40 {}
N 1000 40 1250 40 {}
N 1250 40 1400 40 {}
N 1250 10 1250 40 {}
N 1000 190 1000 220 {}
N 1000 220 1250 220 {}
N 1250 220 1400 220 {}
N 1250 190 1250 220 {}
N 1000 -20 1050 -20 {}
N 1250 -20 1300 -20 {}
N 1000 160 1050 160 {}
N 1250 160 1300 160 {}
N 1400 220 1400 40 {}
N 1400 40 1400 -180 {}
N 1400 -180 1660 -180 {}
N 1500 -430 1500 -560 {}
N 1500 -370 1500 -360 {}
N 1500 -360 1500 -310 {}
N 1460 -400 1440 -400 {}
N 1440 -400 1440 -360 {}
N 1440 -360 1500 -360 {}
N 1500 -360 1640 -360 {}
N 1640 -360 2360 -360 {}
N 1500 -250 1500 -220 {}
N 1500 -400 1560 -400 {}
N 1500 -280 1560 -280 {}
N 1700 -330 1700 -560 {}
N 1640 -360 1640 -300 {}
N 1640 -300 1660 -300 {}
N 1700 -270 1700 -240 {}
N 1700 -240 1700 -210 {}
N 1700 -180 1760 -180 {}
N 1760 -180 1760 -240 {}
N 1700 -240 1760 -240 {}
N 1760 -240 1800 -240 {}
N 1700 -150 1700 -120 {}
N 1700 -300 1760 -300 {}
N 2300 -330 2300 -560 {}
N 2360 -360 2360 -300 {}
N 2360 -300 2340 -300 {}
N 2300 -270 2300 -240 {}
N 2300 -240 2300 -210 {}
N 2300 -180 2240 -180 {}
N 2240 -180 2240 -240 {}
N 2300 -240 2240 -240 {}
N 2240 -240 2220 -240 {}
N 2300 -150 2300 -120 {}
N 2300 -300 2190 -300 {}
N 1800 -240 1800 100 {}
N 1800 100 1860 100 {}
N 2220 -240 2220 100 {}
N 2220 100 2140 100 {}
N 1900 130 1900 160 {}
N 1900 160 2000 160 {}
N 2000 160 2100 160 {}
N 2100 160 2100 130 {}
N 2000 430 2000 500 {}
N 2000 400 2060 400 {}
N 2000 160 2000 370 {}
N 1900 -70 1900 -20 {}
N 1900 -20 1900 70 {}
N 1940 -100 1960 -100 {}
N 1960 -100 2060 -100 {}
N 1900 -20 1960 -20 {}
N 1960 -20 1960 -100 {}
N 2100 -70 2100 -20 {}
N 2100 -20 2100 70 {}
N 1900 -130 1900 -160 {}
N 1900 -160 1900 -190 {}
N 2100 -130 2100 -160 {}
N 2100 -160 2100 -190 {}
N 1900 100 2000 100 {}
N 2000 100 2100 100 {}
N 1900 -100 1870 -100 {}
N 1870 -100 1870 -160 {}
N 1870 -160 1900 -160 {}
N 2100 -100 2130 -100 {}
N 2130 -100 2130 -160 {}
N 2130 -160 2100 -160 {}
N 2600 -210 2600 -560 {}
N 2600 -180 2500 -180 {}
N 2500 430 2500 500 {}
N 2500 400 2560 400 {}
N 2600 -150 2600 -120 {}
N 2600 -120 2500 -120 {}
N 2500 -120 2500 370 {}
N 2500 -120 2420 -120 {}
N 2420 -120 2420 -180 {}
N 2420 -180 2340 -180 {}
N 2760 -270 2760 -240 {}
N 2760 -240 2880 -240 {}
N 2880 -240 3000 -240 {}
N 3000 -240 3000 -270 {}
N 2880 -240 2880 -210 {}
N 2880 -150 2880 -120 {}
N 2640 -180 2700 -180 {}
N 2700 -180 2700 -240 {}
N 2700 -240 2760 -240 {}
N 2100 -20 2260 -20 {}
N 2260 -20 3260 -20 {}
N 3300 -50 3300 -560 {}
N 3300 -20 3340 -20 {}
N 3300 430 3300 500 {}
N 3300 400 3360 400 {}
N 3300 10 3300 100 {}
N 3300 100 3300 370 {}
N 3300 100 3440 100 {}
N 3460 40 3440 40 {}
N 3440 40 3440 100 {}
N 3440 100 3440 160 {}
N 3440 160 3460 160 {}
N 3500 10 3500 -560 {}
N 3500 190 3500 500 {}
N 3500 70 3500 100 {}
N 3500 100 3500 130 {}
N 3500 40 3540 40 {}
N 3500 160 3540 160 {}
N 3500 100 3620 100 {}
N 3620 100 3750 100 {}
N 3620 100 3620 130 {}
C {lab_pin.sym} 160 400 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -210 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -440 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -300 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -160 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -130 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -130 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -150 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 400 0 0 {name=l12 sig_type=std_logic lab=ipk}
C {lab_pin.sym} 860 400 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 80 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 320 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 200 0 1 {name=l16 sig_type=std_logic lab=selb}
C {lab_pin.sym} 510 140 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 260 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -20 0 0 {name=l19 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1210 -20 0 0 {name=l20 sig_type=std_logic lab=amp_sel}
C {lab_pin.sym} 960 160 0 0 {name=l21 sig_type=std_logic lab=amp_sel}
C {lab_pin.sym} 1210 160 0 0 {name=l22 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1050 -20 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -20 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1050 160 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 160 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 -280 0 0 {name=l27 sig_type=std_logic lab=ipk}
C {lab_pin.sym} 1500 -220 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -400 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -280 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -120 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -120 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2190 -300 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 400 0 0 {name=l35 sig_type=std_logic lab=ipk}
C {lab_pin.sym} 2060 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -190 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -190 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 100 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 -180 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 400 0 0 {name=l41 sig_type=std_logic lab=ipk}
C {lab_pin.sym} 2560 400 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 -330 0 0 {name=l43 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 3000 -330 0 1 {name=l44 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 2740 -300 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 -120 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 -20 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 400 0 0 {name=l49 sig_type=std_logic lab=ipk}
C {lab_pin.sym} 3360 400 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 40 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3540 160 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 190 0 0 {name=l53 sig_type=std_logic lab=vss}
T {peakdet: tank amplitude detector with a selectable threshold} -200 -700 0 0 0.5 0.5 {}
C {lab_wire.sym} 680 -220 0 0 {name=w1 sig_type=std_logic lab=vpk}
C {lab_wire.sym} 800 -90 0 0 {name=w2 sig_type=std_logic lab=vt0}
C {lab_wire.sym} 800 100 0 0 {name=w3 sig_type=std_logic lab=vc}
C {lab_wire.sym} 1400 40 0 0 {name=w4 sig_type=std_logic lab=vcmp}
C {lab_wire.sym} 1440 -360 0 0 {name=w5 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1760 -240 0 0 {name=w6 sig_type=std_logic lab=lcmp}
C {lab_wire.sym} 2240 -240 0 0 {name=w7 sig_type=std_logic lab=lr}
C {lab_wire.sym} 2000 160 0 0 {name=w8 sig_type=std_logic lab=ct}
C {lab_wire.sym} 1900 -20 0 0 {name=w9 sig_type=std_logic lab=ca}
C {lab_wire.sym} 2500 -120 0 0 {name=w10 sig_type=std_logic lab=vr}
C {lab_wire.sym} 2880 -240 0 0 {name=w11 sig_type=std_logic lab=vcs}
C {lab_wire.sym} 2260 -20 0 0 {name=w12 sig_type=std_logic lab=co}
C {lab_wire.sym} 3300 100 0 0 {name=w13 sig_type=std_logic lab=cb}
