v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2100 -1100 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -2100 -1060 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -2100 -1020 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -2100 -980 0 0 {name=p4 lab=vvar}
C {ipin.sym} -2100 -940 0 0 {name=p5 lab=band2}
C {ipin.sym} -2100 -900 0 0 {name=p6 lab=band1}
C {ipin.sym} -2100 -860 0 0 {name=p7 lab=band0}
C {ipin.sym} -2100 -820 0 0 {name=p8 lab=mode}
C {ipin.sym} -2100 -780 0 0 {name=p9 lab=vco_en}
C {iopin.sym} -2100 -740 0 0 {name=p10 lab=itail}
C {iopin.sym} -2100 -700 0 0 {name=p11 lab=ishift}
C {iopin.sym} -2100 -660 0 0 {name=p12 lab=vdd}
C {iopin.sym} -2100 -620 0 0 {name=p13 lab=vss}
T {vco_core: complementary cross-coupled LC oscillator core with a capacitively coupled nmos pair} -2100 -1300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -980 -170 0 1 {name=MP1 L=0.35 W=140 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 140 at the lvt minimum length, so the pair gate area is a small share of the tank; well on psrc for the coupled-mode start at ss_cold} -960 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -170 0 0 {name=MP2 L=0.35 W=140 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -330 0 0 {name=MT L=0.5 W=32 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20 units of tail current, the most that keeps the coupled-mode triode margin at ff_cold} -330 -296 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1480 -680 0 0 {name=MD L=0.5 W=32 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail mirror input, 4 units at 400 uA, ratio 5 to the main tail cuts its noise gain} -1359 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1480 -570 0 0 {name=MEP L=0.35 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail enable pass, wide for the settle path, lvt to pass pbias near 1 V at ss_cold} -1280 -578 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -490 0 0 {name=MEU L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail off when disabled} -220 -456 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 -430 0 0 {name=CPB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {tail gate filter, with CPM} -632 -476 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 830 -680 0 0 {name=MTA L=0.5 W=32 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4 more units steered into the tail while band2 is 0, levels the amplitude, gate on the filtered pbias} 950 -708 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 830 -540 0 0 {name=MSAP L=0.15 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {steers slice to the tail, 50 mV drop} 880 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -540 0 0 {name=MSAU L=0.15 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dumps slice, its gate charge stays the same} 1190 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -680 0 0 {name=MTB L=0.5 W=32 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2 more units steered into the tail while band1 is 0, levels the amplitude} 270 -708 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -540 0 0 {name=MSBP L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {steers slice to the tail} 272 -522 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -540 0 0 {name=MSBU L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dumps slice} 524 -586 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -1050 0 0 {name=MIEp L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic inverter} -1384 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -950 0 0 {name=MIEn L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 910 0 0 {name=MIMp L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic inverter} 256 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 1010 0 0 {name=MIMn L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -980 170 0 1 {name=MN1 L=0.15 W=144 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 144, less gate-source voltage, so the tail keeps headroom for coupled mode at ss_cold} -960 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 170 0 0 {name=MN2 L=0.15 W=144 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -770 140 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {16 x 16, a smaller gate swing keeps the nmos pair out of triode at ff_cold} -790 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 140 0 1 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -880 200 0 0 {name=RG1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
T {gate bias 20k, high pass near 20 MHz} -900 282 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 200 0 1 {name=RG2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -540 140 0 0 {name=MSN1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {direct mode switch, small for low gate node cap, lvt pair passes the 0.9 V tank level at ss_cold} -560 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 140 2 1 {name=MSP1 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 140 0 1 {name=MSN2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 140 2 0 {name=MSP2 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -200 360 0 0 {name=RS1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
T {vcm sense 20k each, under 1% of tank loss} -310 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 1 {name=RS2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 330 2 1 {name=RSH W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
T {L 10, a smaller level shift lowers the tank level, so the tail keeps its headroom at ss_cold} 30 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 410 0 0 {name=MSH1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ishift mirror, W 4 L 4 for low flicker at the same W/L} 720 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 470 410 0 1 {name=MSH2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 300 0 0 {name=CVB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {vb bypass keeps level shift noise off the gates} -620 368 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1680 110 0 0 {name=MVP0 L=0.35 W=5 nf=1 mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {upper section, x15, range for the band overlap at hot corners, lvt c-v step at vvar - 0.50 V keeps the gain up to vdd - 0.35 V} -1770 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 30 0 0 {name=CVP model=cap_mim_m3_1 W=37 L=37 MF=1 spiceprefix=X}
T {about 10x the varactors' largest capacitance} -1472 -16 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -2480 110 0 0 {name=RVP W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
T {4.3k, well settles in 15 ns, costs about 1% of tank amplitude} -2488 64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 110 0 1 {name=MVN0 L=0.35 W=5 nf=1 mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 30 0 1 {name=CVN model=cap_mim_m3_1 W=37 L=37 MF=1 spiceprefix=X}
T {about 10x the varactors' largest capacitance} 1308 -16 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 110 0 1 {name=RVN W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
T {4.3k, well settles in 15 ns, costs about 1% of tank amplitude} 2388 64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 630 0 0 {name=MIB0p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic inverter} -444 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 730 0 0 {name=MIB0n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 360 0 0 {name=CB0P model=cap_mim_m3_1 W=8.2 L=8.2 MF=1 spiceprefix=X}
T {bank bit 0, one 8.2 x 8.2 unit, binary weights widen the tuning range for the five corners} -1633 306 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 360 0 1 {name=CB0N model=cap_mim_m3_1 W=8.2 L=8.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 680 0 0 {name=MB0 L=0.15 W=120 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on for bit 0, W 120 for low switch loss at hot corners} -320 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1400 460 0 0 {name=RB0P W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
T {L 13, so the bank nodes settle within a band change; off switch nodes to vdd cut junction cap} -1558 522 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 460 0 1 {name=RB0N W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 140 630 0 0 {name=MIB1p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic inverter} 256 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 730 0 0 {name=MIB1n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1800 360 0 0 {name=CB1P model=cap_mim_m3_1 W=8.2 L=8.2 MF=2 spiceprefix=X}
T {bank bit 1, two units} -2046 306 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 360 0 1 {name=CB1N model=cap_mim_m3_1 W=8.2 L=8.2 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 680 0 0 {name=MB1 L=0.15 W=120 nf=8 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on for bit 1, as MB0} 380 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1800 460 0 0 {name=RB1P W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
T {L 13, so the bank nodes settle within a band change; off switch nodes to vdd cut junction cap} -1958 522 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 460 0 1 {name=RB1N W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -560 910 0 0 {name=MIB2p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic inverter} -444 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 1010 0 0 {name=MIB2n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 670 0 0 {name=CB2P model=cap_mim_m3_1 W=8.2 L=8.2 MF=4 spiceprefix=X}
T {bank bit 2, four units} -1646 616 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 670 0 1 {name=CB2N model=cap_mim_m3_1 W=8.2 L=8.2 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 960 0 0 {name=MB2 L=0.15 W=120 nf=8 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on for bit 2, as MB0} -320 1022 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1400 770 0 0 {name=RB2P W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
T {L 13, so the bank nodes settle within a band change; off switch nodes to vdd cut junction cap} -1558 832 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 770 0 1 {name=RB2N W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -1960 110 0 0 {name=MVP1 L=0.5 W=5 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lower section, x6, c-v step at vvar - 0.84 V, 0.35 V below the upper one at every corner} -2050 154 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 110 0 1 {name=MVN1 L=0.5 W=5 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lower section, matches MVP1} 1858 64 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -1250 -490 0 0 {name=RF W=0.35 L=163 model=res_xhigh_po spiceprefix=X mult=1}
T {1.2 Mohm with 29 pF, pole near 5 kHz, bias noise at 1 MHz below the tail thermal noise} -1480 -442 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -490 0 0 {name=MFS L=0.35 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {shorts RF while disabled and for 350 ns after enable, lvt as MEP} -1000 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -430 0 0 {name=MFD L=0.35 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half-size dummy takes back the charge MFS injects as it opens} -860 -362 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -400 0 0 {name=CPM L=8 W=20 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {24 pF gate cap to vdd, inverted at every corner} -420 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -1200 -1030 0 0 {name=RD W=0.35 L=68 model=res_xhigh_po spiceprefix=X mult=1}
T {500k into CD, sets the settle window} -1090 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1080 -970 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF} -1152 -936 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -850 -970 0 0 {name=MDR L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears dly at once when disabled} -870 -1016 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -1050 0 0 {name=MI3p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic inverter} -484 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -950 0 0 {name=MI3n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -350 -1050 0 0 {name=MI4p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic inverter} -234 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -950 0 0 {name=MI4n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1180 -440 0 0 {name=RDA W=2 L=19 model=res_high_po spiceprefix=X mult=1}
T {holds the dumped slice drain near psrc, so its gate charge is unchanged} 1290 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -440 0 0 {name=RDB W=1 L=19 model=res_high_po spiceprefix=X mult=1}
T {as RDA at half the current} 610 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 380 0 0 {name=RSF W=0.35 L=136 model=res_xhigh_po spiceprefix=X mult=1}
T {1 Mohm with CSF, pole near 50 kHz keeps ishift and mirror flicker off vb} 500 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 440 0 0 {name=CSF model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {3.2 pF} 620 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1800 670 0 0 {name=CMP model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
T {mode cap, 0.57 of bit 0, sets the step between coupled and direct mode} -2129 616 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 670 0 1 {name=CMN model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=MMC L=0.15 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on in coupled mode, scaled from MB0} 460 1022 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1800 770 0 0 {name=RMP W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
T {off switch nodes to vdd cut junction cap} -1958 832 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 770 0 1 {name=RMN W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1510 -680 0 0 {name=MTC L=0.5 W=32 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {8 more units steered into the tail in direct mode, start margin at hot corners, gate on the filtered pbias} 1630 -708 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1510 -540 0 0 {name=MSCP L=0.15 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {steers slice to the tail in direct mode} 1560 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -540 0 0 {name=MSCU L=0.15 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dumps slice in coupled mode} 1870 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1860 -440 0 0 {name=RDC W=4 L=19 model=res_high_po spiceprefix=X mult=1}
T {dump load, twice RDA for the 8-unit slice} 1970 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -2240 110 0 0 {name=MVP2 L=2 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {third section, hvt W 1 L 2 x4, its c-v step lies lower, so the tuning gain is flatter across the range} -2330 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2240 110 0 1 {name=MVN2 L=2 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {third section, matches MVP2} 2150 172 0 0 0.2 0.2 {}
N -1000 -170 -1030 -170 {}
N 1000 -170 1030 -170 {}
N 0 -330 0 -360 {}
N -1000 -200 -1000 -270 {}
N -1000 -270 1000 -270 {}
N 1000 -270 1000 -200 {}
N 0 -300 0 -270 {}
N 0 -360 0 -760 {}
N -960 -170 -60 -170 {}
N -60 -170 60 -110 {}
N 60 -110 1000 -110 {}
N 960 -170 60 -170 {}
N 60 -170 -60 -110 {}
N -60 -110 -1000 -110 {}
N -1000 170 -1000 200 {}
N 1000 170 1000 200 {}
N -1000 200 -1000 230 {}
N 1000 200 1000 230 {}
N -1000 -140 -1000 140 {}
N 1000 -140 1000 140 {}
N -900 200 -920 200 {}
N -560 140 -580 140 {}
N -260 140 -280 140 {}
N -520 140 -420 140 {}
N -220 140 -120 140 {}
N -960 170 -880 170 {}
N -880 170 -770 170 {}
N -770 170 -520 170 {}
N -520 170 -220 170 {}
N -770 110 -520 110 {}
N -520 110 -220 110 {}
N -220 110 -60 110 {}
N -60 110 60 50 {}
N 60 50 1000 50 {}
N -880 230 -880 270 {}
N 900 200 920 200 {}
N 560 140 580 140 {}
N 260 140 280 140 {}
N 520 140 420 140 {}
N 220 140 120 140 {}
N 960 170 880 170 {}
N 880 170 770 170 {}
N 770 170 520 170 {}
N 520 170 220 170 {}
N 770 110 520 110 {}
N 520 110 220 110 {}
N 220 110 60 110 {}
N 60 110 -60 50 {}
N -60 50 -1000 50 {}
N 880 230 880 270 {}
N -880 270 880 270 {}
N 0 300 0 270 {}
N -20 330 -40 330 {}
N -200 330 -200 310 {}
N 200 330 200 310 {}
N -220 360 -240 360 {}
N 220 360 240 360 {}
N -200 390 -200 410 {}
N -200 410 200 410 {}
N 200 410 200 390 {}
N 0 360 0 410 {}
N -450 330 -450 350 {}
N 450 410 450 440 {}
N 450 440 450 460 {}
N 450 380 450 270 {}
N 580 380 560 380 {}
N 690 470 690 490 {}
N 490 410 600 410 {}
N 600 410 690 410 {}
N 840 410 840 440 {}
N 840 440 840 460 {}
N 600 350 600 330 {}
N 600 330 800 330 {}
N 800 330 840 330 {}
N 840 330 900 330 {}
N 800 410 800 330 {}
N 840 380 840 330 {}
N -540 630 -540 600 {}
N -540 730 -540 760 {}
N -580 630 -600 630 {}
N -600 630 -600 680 {}
N -600 680 -600 730 {}
N -600 730 -580 730 {}
N -540 660 -540 680 {}
N -540 680 -540 700 {}
N -540 600 -540 580 {}
N -540 760 -540 780 {}
N -600 680 -630 680 {}
N -540 680 -320 680 {}
N -280 650 -280 630 {}
N -280 710 -280 730 {}
N -280 680 -150 680 {}
N 160 630 160 600 {}
N 160 730 160 760 {}
N 120 630 100 630 {}
N 100 630 100 680 {}
N 100 680 100 730 {}
N 100 730 120 730 {}
N 160 660 160 680 {}
N 160 680 160 700 {}
N 160 600 160 580 {}
N 160 760 160 780 {}
N 100 680 70 680 {}
N 160 680 380 680 {}
N 420 650 420 630 {}
N 420 710 420 730 {}
N 420 680 550 680 {}
N -540 910 -540 880 {}
N -540 1010 -540 1040 {}
N -580 910 -600 910 {}
N -600 910 -600 960 {}
N -600 960 -600 1010 {}
N -600 1010 -580 1010 {}
N -540 940 -540 960 {}
N -540 960 -540 980 {}
N -540 880 -540 860 {}
N -540 1040 -540 1060 {}
N -600 960 -630 960 {}
N -540 960 -320 960 {}
N -280 930 -280 910 {}
N -280 990 -280 1010 {}
N -280 960 -150 960 {}
N 160 910 160 880 {}
N 160 1010 160 1040 {}
N 120 910 100 910 {}
N 100 910 100 960 {}
N 100 960 100 1010 {}
N 100 1010 120 1010 {}
N 160 940 160 960 {}
N 160 960 160 980 {}
N 160 880 160 860 {}
N 160 1040 160 1060 {}
N 100 960 70 960 {}
N 160 960 220 960 {}
N 460 960 440 960 {}
N 500 930 500 910 {}
N 500 990 500 1010 {}
N 500 960 630 960 {}
N -1000 0 -1250 0 {}
N -1250 0 -1400 0 {}
N -1660 80 -1660 140 {}
N -1700 110 -1720 110 {}
N -1940 80 -1940 140 {}
N -1980 110 -2000 110 {}
N -1400 60 -1400 80 {}
N -1400 80 -1660 80 {}
N -1660 80 -1940 80 {}
N -1940 80 -2220 80 {}
N -2220 80 -2480 80 {}
N -2480 140 -2480 160 {}
N -2500 110 -2520 110 {}
N -1250 0 -1250 330 {}
N -1250 330 -1400 330 {}
N -1400 390 -1400 430 {}
N -1400 410 -1440 410 {}
N -1400 490 -1400 510 {}
N -1420 460 -1440 460 {}
N -1250 330 -1800 330 {}
N -1800 390 -1800 430 {}
N -1800 410 -1840 410 {}
N -1800 490 -1800 510 {}
N -1820 460 -1840 460 {}
N -1250 330 -1250 640 {}
N -1250 640 -1400 640 {}
N -1400 700 -1400 740 {}
N -1400 720 -1440 720 {}
N -1400 800 -1400 820 {}
N -1420 770 -1440 770 {}
N -1250 640 -1800 640 {}
N -1800 700 -1800 740 {}
N -1800 720 -1840 720 {}
N -1800 800 -1800 820 {}
N -1820 770 -1840 770 {}
N 1000 0 1250 0 {}
N 1250 0 1400 0 {}
N 1660 80 1660 140 {}
N 1700 110 1720 110 {}
N 1940 80 1940 140 {}
N 1980 110 2000 110 {}
N 1400 60 1400 80 {}
N 1400 80 1660 80 {}
N 1660 80 1940 80 {}
N 1940 80 2220 80 {}
N 2220 80 2480 80 {}
N 2480 140 2480 160 {}
N 2500 110 2520 110 {}
N 1250 0 1250 330 {}
N 1250 330 1400 330 {}
N 1400 390 1400 430 {}
N 1400 410 1440 410 {}
N 1400 490 1400 510 {}
N 1420 460 1440 460 {}
N 1250 330 1800 330 {}
N 1800 390 1800 430 {}
N 1800 410 1840 410 {}
N 1800 490 1800 510 {}
N 1820 460 1840 460 {}
N 1250 330 1250 640 {}
N 1250 640 1400 640 {}
N 1400 700 1400 740 {}
N 1400 720 1440 720 {}
N 1400 800 1400 820 {}
N 1420 770 1440 770 {}
N 1250 640 1800 640 {}
N 1800 700 1800 740 {}
N 1800 720 1840 720 {}
N 1800 800 1800 820 {}
N 1820 770 1840 770 {}
N -1460 -760 850 -760 {}
N -1460 -680 -1460 -710 {}
N -1460 -710 -1460 -760 {}
N -1500 -680 -1500 -630 {}
N -1500 -630 -1460 -630 {}
N -1460 -650 -1460 -630 {}
N -1460 -630 -1460 -600 {}
N -1500 -630 -1540 -630 {}
N -1500 -570 -1520 -570 {}
N -1460 -570 -1330 -570 {}
N -1460 -540 -1460 -520 {}
N -1270 -490 -1290 -490 {}
N -1020 -490 -1040 -490 {}
N -980 -490 -860 -490 {}
N -1460 -520 -1250 -520 {}
N -1250 -520 -980 -520 {}
N -180 -490 -180 -520 {}
N -220 -490 -240 -490 {}
N -180 -520 -180 -760 {}
N -1250 -460 -980 -460 {}
N -980 -460 -180 -460 {}
N -180 -460 -40 -460 {}
N -40 -460 -40 -330 {}
N -820 -430 -840 -430 {}
N -780 -430 -660 -430 {}
N -780 -400 -780 -380 {}
N -560 -400 -560 -380 {}
N -360 -430 -360 -370 {}
N -400 -400 -400 -460 {}
N -360 -370 -360 -350 {}
N 170 -680 170 -710 {}
N 170 -710 170 -760 {}
N 130 -680 110 -680 {}
N 130 -540 110 -540 {}
N 460 -540 440 -540 {}
N 170 -540 290 -540 {}
N 500 -540 620 -540 {}
N 170 -650 170 -610 {}
N 170 -610 500 -610 {}
N 500 -610 500 -570 {}
N 170 -610 170 -570 {}
N 170 -510 170 -270 {}
N 500 -510 500 -470 {}
N 500 -410 500 -390 {}
N 480 -440 460 -440 {}
N 850 -680 850 -710 {}
N 850 -710 850 -760 {}
N 810 -680 790 -680 {}
N 810 -540 790 -540 {}
N 1140 -540 1120 -540 {}
N 850 -540 970 -540 {}
N 1180 -540 1300 -540 {}
N 850 -650 850 -610 {}
N 850 -610 1180 -610 {}
N 1180 -610 1180 -570 {}
N 850 -610 850 -570 {}
N 850 -510 850 -270 {}
N 1180 -510 1180 -470 {}
N 1180 -410 1180 -390 {}
N 1160 -440 1140 -440 {}
N -1480 -1050 -1480 -1080 {}
N -1480 -950 -1480 -920 {}
N -1520 -1050 -1540 -1050 {}
N -1540 -1050 -1540 -1000 {}
N -1540 -1000 -1540 -950 {}
N -1540 -950 -1520 -950 {}
N -1480 -1020 -1480 -1000 {}
N -1480 -1000 -1480 -980 {}
N -1480 -1080 -1480 -1100 {}
N -1480 -920 -1480 -900 {}
N -1540 -1000 -1570 -1000 {}
N -1480 -1000 -1420 -1000 {}
N -1200 -1060 -1200 -1080 {}
N -1220 -1030 -1240 -1030 {}
N -1080 -940 -1080 -920 {}
N -830 -970 -830 -940 {}
N -870 -970 -890 -970 {}
N -830 -940 -830 -920 {}
N -580 -1050 -580 -1080 {}
N -580 -950 -580 -920 {}
N -620 -1050 -640 -1050 {}
N -640 -1050 -640 -1000 {}
N -640 -1000 -640 -950 {}
N -640 -950 -620 -950 {}
N -580 -1020 -580 -1000 {}
N -580 -1000 -580 -980 {}
N -580 -1080 -580 -1100 {}
N -580 -920 -580 -900 {}
N -330 -1050 -330 -1080 {}
N -330 -950 -330 -920 {}
N -370 -1050 -390 -1050 {}
N -390 -1050 -390 -1000 {}
N -390 -1000 -390 -950 {}
N -390 -950 -370 -950 {}
N -330 -1020 -330 -1000 {}
N -330 -1000 -330 -980 {}
N -330 -1080 -330 -1100 {}
N -330 -920 -330 -900 {}
N -330 -1000 -270 -1000 {}
N -1200 -1000 -1080 -1000 {}
N -1080 -1000 -830 -1000 {}
N -830 -1000 -640 -1000 {}
N -580 -1000 -390 -1000 {}
N 850 -760 1530 -760 {}
N 1530 -680 1530 -710 {}
N 1530 -710 1530 -760 {}
N 1490 -680 1470 -680 {}
N 1490 -540 1470 -540 {}
N 1820 -540 1800 -540 {}
N 1530 -540 1650 -540 {}
N 1860 -540 1980 -540 {}
N 1530 -650 1530 -610 {}
N 1530 -610 1860 -610 {}
N 1860 -610 1860 -570 {}
N 1530 -610 1530 -570 {}
N 1530 -510 1530 -270 {}
N 1000 -270 1530 -270 {}
N 1860 -510 1860 -470 {}
N 1860 -410 1860 -390 {}
N 1840 -440 1820 -440 {}
N -2220 80 -2220 140 {}
N -2260 110 -2280 110 {}
N 2220 80 2220 140 {}
N 2260 110 2280 110 {}
C {lab_wire.sym} -500 -270 0 0 {name=l1 sig_type=std_logic lab=psrc}
C {lab_pin.sym} -1000 230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 200 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 140 0 0 {name=l5 sig_type=std_logic lab=modeb}
C {lab_pin.sym} -280 140 0 0 {name=l6 sig_type=std_logic lab=mode}
C {lab_pin.sym} -420 140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 140 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -300 170 0 0 {name=l9 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 920 200 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 140 0 1 {name=l11 sig_type=std_logic lab=modeb}
C {lab_pin.sym} 280 140 0 1 {name=l12 sig_type=std_logic lab=mode}
C {lab_pin.sym} 420 140 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 140 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 355 170 0 0 {name=l15 sig_type=std_logic lab=gate_n}
C {lab_wire.sym} -300 270 0 0 {name=l16 sig_type=std_logic lab=vb}
C {lab_pin.sym} -40 330 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 310 0 0 {name=l18 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 200 310 0 1 {name=l19 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} -240 360 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 360 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 410 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -450 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 460 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 380 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 490 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 410 0 0 {name=l27 sig_type=std_logic lab=shgate}
C {lab_pin.sym} 840 460 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 330 0 1 {name=l29 sig_type=std_logic lab=ishift}
C {lab_pin.sym} -540 580 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 780 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -630 680 0 0 {name=l32 sig_type=std_logic lab=band0}
C {lab_wire.sym} -410 680 0 0 {name=l33 sig_type=std_logic lab=band0b}
C {lab_pin.sym} -280 630 0 1 {name=l34 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} -280 730 0 1 {name=l35 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} -150 680 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 580 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 780 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 70 680 0 0 {name=l39 sig_type=std_logic lab=band1}
C {lab_wire.sym} 290 680 0 0 {name=l40 sig_type=std_logic lab=band1b}
C {lab_pin.sym} 420 630 0 1 {name=l41 sig_type=std_logic lab=bank1_p}
C {lab_pin.sym} 420 730 0 1 {name=l42 sig_type=std_logic lab=bank1_n}
C {lab_pin.sym} 550 680 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 860 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 1060 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -630 960 0 0 {name=l46 sig_type=std_logic lab=band2}
C {lab_wire.sym} -410 960 0 0 {name=l47 sig_type=std_logic lab=band2b}
C {lab_pin.sym} -280 910 0 1 {name=l48 sig_type=std_logic lab=bank2_p}
C {lab_pin.sym} -280 1010 0 1 {name=l49 sig_type=std_logic lab=bank2_n}
C {lab_pin.sym} -150 960 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 860 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 1060 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 70 960 0 0 {name=l53 sig_type=std_logic lab=mode}
C {lab_pin.sym} 220 960 0 1 {name=l54 sig_type=std_logic lab=modeb}
C {lab_pin.sym} 440 960 0 0 {name=l55 sig_type=std_logic lab=mode}
C {lab_pin.sym} 500 910 0 1 {name=l56 sig_type=std_logic lab=mcap_p}
C {lab_pin.sym} 500 1010 0 1 {name=l57 sig_type=std_logic lab=mcap_n}
C {lab_pin.sym} 630 960 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1120 0 0 0 {name=l59 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} -1720 110 0 0 {name=l60 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -2000 110 0 0 {name=l61 sig_type=std_logic lab=vctrl}
C {lab_wire.sym} -1550 80 0 0 {name=l62 sig_type=std_logic lab=var_p}
C {lab_pin.sym} -2480 160 0 0 {name=l63 sig_type=std_logic lab=vvar}
C {lab_pin.sym} -2520 110 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1440 410 0 0 {name=l65 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} -1400 510 0 0 {name=l66 sig_type=std_logic lab=band0}
C {lab_pin.sym} -1440 460 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1840 410 0 0 {name=l68 sig_type=std_logic lab=bank1_p}
C {lab_pin.sym} -1800 510 0 0 {name=l69 sig_type=std_logic lab=band1}
C {lab_pin.sym} -1840 460 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1440 720 0 0 {name=l71 sig_type=std_logic lab=bank2_p}
C {lab_pin.sym} -1400 820 0 0 {name=l72 sig_type=std_logic lab=band2}
C {lab_pin.sym} -1440 770 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1840 720 0 0 {name=l74 sig_type=std_logic lab=mcap_p}
C {lab_pin.sym} -1800 820 0 0 {name=l75 sig_type=std_logic lab=modeb}
C {lab_pin.sym} -1840 770 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1120 0 0 0 {name=l79 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1720 110 0 1 {name=l80 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2000 110 0 1 {name=l81 sig_type=std_logic lab=vctrl}
C {lab_wire.sym} 1550 80 0 0 {name=l82 sig_type=std_logic lab=var_n}
C {lab_pin.sym} 2480 160 0 1 {name=l83 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 2520 110 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 410 0 1 {name=l85 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} 1400 510 0 1 {name=l86 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1440 460 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 410 0 1 {name=l88 sig_type=std_logic lab=bank1_n}
C {lab_pin.sym} 1800 510 0 1 {name=l89 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1840 460 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 720 0 1 {name=l91 sig_type=std_logic lab=bank2_n}
C {lab_pin.sym} 1400 820 0 1 {name=l92 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1440 770 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 720 0 1 {name=l94 sig_type=std_logic lab=mcap_n}
C {lab_pin.sym} 1800 820 0 1 {name=l95 sig_type=std_logic lab=modeb}
C {lab_pin.sym} 1840 770 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1300 -760 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1540 -630 0 0 {name=l100 sig_type=std_logic lab=itail}
C {lab_pin.sym} -1520 -570 0 0 {name=l101 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1330 -570 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1290 -490 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1040 -490 0 0 {name=l104 sig_type=std_logic lab=dlyd}
C {lab_pin.sym} -860 -490 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -1100 -520 0 0 {name=l106 sig_type=std_logic lab=pfilt}
C {lab_pin.sym} -240 -490 0 0 {name=l107 sig_type=std_logic lab=vco_en}
C {lab_wire.sym} -650 -460 0 0 {name=l108 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -840 -430 0 0 {name=l109 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} -660 -430 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -380 0 1 {name=l111 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -560 -380 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -350 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -680 0 0 {name=l114 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 110 -540 0 0 {name=l115 sig_type=std_logic lab=band1}
C {lab_pin.sym} 440 -540 0 0 {name=l116 sig_type=std_logic lab=band1b}
C {lab_pin.sym} 290 -540 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -540 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 350 -610 0 0 {name=l119 sig_type=std_logic lab=slice1}
C {lab_wire.sym} 500 -490 0 0 {name=l120 sig_type=std_logic lab=dump1}
C {lab_pin.sym} 500 -390 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -440 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 790 -680 0 0 {name=l123 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 790 -540 0 0 {name=l124 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1120 -540 0 0 {name=l125 sig_type=std_logic lab=band2b}
C {lab_pin.sym} 970 -540 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -540 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1030 -610 0 0 {name=l128 sig_type=std_logic lab=slice2}
C {lab_wire.sym} 1180 -490 0 0 {name=l129 sig_type=std_logic lab=dump2}
C {lab_pin.sym} 1180 -390 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -440 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1480 -1100 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1480 -900 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1570 -1000 0 0 {name=l134 sig_type=std_logic lab=vco_en}
C {lab_pin.sym} -1420 -1000 0 1 {name=l135 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1200 -1080 0 0 {name=l136 sig_type=std_logic lab=vco_en}
C {lab_pin.sym} -1240 -1030 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 -920 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} -890 -970 0 0 {name=l139 sig_type=std_logic lab=enb}
C {lab_pin.sym} -830 -920 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -1100 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -900 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} -330 -1100 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -330 -900 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} -270 -1000 0 1 {name=l145 sig_type=std_logic lab=dlyd}
C {lab_wire.sym} -480 -1000 0 0 {name=l146 sig_type=std_logic lab=dlyb}
C {lab_wire.sym} -970 -1000 0 0 {name=l147 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1470 -680 0 0 {name=l148 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1470 -540 0 0 {name=l149 sig_type=std_logic lab=mode}
C {lab_pin.sym} 1800 -540 0 0 {name=l150 sig_type=std_logic lab=modeb}
C {lab_pin.sym} 1650 -540 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -540 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1710 -610 0 0 {name=l153 sig_type=std_logic lab=slice3}
C {lab_wire.sym} 1860 -490 0 0 {name=l154 sig_type=std_logic lab=dump3}
C {lab_pin.sym} 1860 -390 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -440 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1030 -170 0 0 {name=l157 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 1030 -170 0 1 {name=l158 sig_type=std_logic lab=psrc}
C {lab_pin.sym} -2280 110 0 0 {name=l159 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2280 110 0 1 {name=l160 sig_type=std_logic lab=vctrl}
