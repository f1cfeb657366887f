v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -300 40 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vvar}
C {ipin.sym} -300 160 0 0 {name=p5 lab=band2}
C {ipin.sym} -300 200 0 0 {name=p6 lab=band1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=band0}
C {ipin.sym} -300 280 0 0 {name=p8 lab=mode}
C {ipin.sym} -300 320 0 0 {name=p9 lab=vco_en}
C {iopin.sym} -300 360 0 0 {name=p10 lab=itail}
C {iopin.sym} -300 400 0 0 {name=p11 lab=ishift}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=0.35 W=360 nf=72 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MP1_s lab=psrc}
C {lab_pin.sym} -20 0 0 1 {name=l_MP1_g lab=tank_n}
C {lab_pin.sym} 20 30 0 0 {name=l_MP1_d lab=tank_p}
C {lab_pin.sym} 20 0 0 0 {name=l_MP1_b lab=psrc}
T {lvt W 360 near weak inversion, gm equal to nmos pair, leaves tail headroom} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP2 L=0.35 W=360 nf=72 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l_MP2_s lab=psrc}
C {lab_pin.sym} 240 0 0 1 {name=l_MP2_g lab=tank_p}
C {lab_pin.sym} 280 30 0 0 {name=l_MP2_d lab=tank_n}
C {lab_pin.sym} 280 0 0 0 {name=l_MP2_b lab=psrc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MT L=0.5 W=32 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l_MT_s lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l_MT_g lab=pbias}
C {lab_pin.sym} 540 30 0 0 {name=l_MT_d lab=psrc}
C {lab_pin.sym} 540 0 0 0 {name=l_MT_b lab=vdd}
T {24 units, wide for 0.2 V saturation at ss_hot} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MD L=0.5 W=32 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l_MD_s lab=vdd}
C {lab_pin.sym} 760 0 0 1 {name=l_MD_g lab=itail}
C {lab_pin.sym} 800 30 0 0 {name=l_MD_d lab=itail}
C {lab_pin.sym} 800 0 0 0 {name=l_MD_b lab=vdd}
T {tail mirror input, 4 units at 400 uA, ratio 6 to the main tail cuts its noise gain} 820 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MEP L=0.35 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l_MEP_s lab=itail}
C {lab_pin.sym} 1020 0 0 1 {name=l_MEP_g lab=enb}
C {lab_pin.sym} 1060 30 0 0 {name=l_MEP_d lab=pfilt}
C {lab_pin.sym} 1060 0 0 0 {name=l_MEP_b lab=vdd}
T {tail enable pass, wide for the settle path, lvt to pass pbias near 1 V at ss_cold} 1080 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MEU L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l_MEU_s lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l_MEU_g lab=vco_en}
C {lab_pin.sym} 1320 30 0 0 {name=l_MEU_d lab=pbias}
C {lab_pin.sym} 1320 0 0 0 {name=l_MEU_b lab=vdd}
T {tail off when disabled} 1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CPB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l_CPB_c0 lab=pbias}
C {lab_pin.sym} 1560 30 0 0 {name=l_CPB_c1 lab=vdd}
T {tail gate filter, with CPM} 1600 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MTA L=0.5 W=32 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l_MTA_s lab=vdd}
C {lab_pin.sym} 1800 0 0 1 {name=l_MTA_g lab=pbias}
C {lab_pin.sym} 1840 30 0 0 {name=l_MTA_d lab=slice2}
C {lab_pin.sym} 1840 0 0 0 {name=l_MTA_b lab=vdd}
T {4 more units steered into the tail while band2 is 0, levels the amplitude, gate on the filtered pbias} 1860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MSAP L=0.15 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l_MSAP_s lab=slice2}
C {lab_pin.sym} -20 220 0 1 {name=l_MSAP_g lab=band2}
C {lab_pin.sym} 20 250 0 0 {name=l_MSAP_d lab=psrc}
C {lab_pin.sym} 20 220 0 0 {name=l_MSAP_b lab=vdd}
T {steers slice to the tail, 50 mV drop} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MSAU L=0.15 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l_MSAU_s lab=slice2}
C {lab_pin.sym} 240 220 0 1 {name=l_MSAU_g lab=band2b}
C {lab_pin.sym} 280 250 0 0 {name=l_MSAU_d lab=dump2}
C {lab_pin.sym} 280 220 0 0 {name=l_MSAU_b lab=vdd}
T {dumps slice, its gate charge stays the same} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 220 0 0 {name=MTB L=0.5 W=32 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l_MTB_s lab=vdd}
C {lab_pin.sym} 500 220 0 1 {name=l_MTB_g lab=pbias}
C {lab_pin.sym} 540 250 0 0 {name=l_MTB_d lab=slice1}
C {lab_pin.sym} 540 220 0 0 {name=l_MTB_b lab=vdd}
T {2 more units steered into the tail while band1 is 0, levels the amplitude} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MSBP L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l_MSBP_s lab=slice1}
C {lab_pin.sym} 760 220 0 1 {name=l_MSBP_g lab=band1}
C {lab_pin.sym} 800 250 0 0 {name=l_MSBP_d lab=psrc}
C {lab_pin.sym} 800 220 0 0 {name=l_MSBP_b lab=vdd}
T {steers slice to the tail} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MSBU L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l_MSBU_s lab=slice1}
C {lab_pin.sym} 1020 220 0 1 {name=l_MSBU_g lab=band1b}
C {lab_pin.sym} 1060 250 0 0 {name=l_MSBU_d lab=dump1}
C {lab_pin.sym} 1060 220 0 0 {name=l_MSBU_b lab=vdd}
T {dumps slice} 1080 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MIEp L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l_MIEp_s lab=vdd}
C {lab_pin.sym} 1280 220 0 1 {name=l_MIEp_g lab=vco_en}
C {lab_pin.sym} 1320 250 0 0 {name=l_MIEp_d lab=enb}
C {lab_pin.sym} 1320 220 0 0 {name=l_MIEp_b lab=vdd}
T {logic inverter} 1340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MIEn L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l_MIEn_d lab=enb}
C {lab_pin.sym} 1540 220 0 1 {name=l_MIEn_g lab=vco_en}
C {lab_pin.sym} 1580 250 0 0 {name=l_MIEn_s lab=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l_MIEn_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 220 0 0 {name=MIMp L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l_MIMp_s lab=vdd}
C {lab_pin.sym} 1800 220 0 1 {name=l_MIMp_g lab=mode}
C {lab_pin.sym} 1840 250 0 0 {name=l_MIMp_d lab=modeb}
C {lab_pin.sym} 1840 220 0 0 {name=l_MIMp_b lab=vdd}
T {logic inverter} 1860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MIMn L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l_MIMn_d lab=modeb}
C {lab_pin.sym} -20 440 0 1 {name=l_MIMn_g lab=mode}
C {lab_pin.sym} 20 470 0 0 {name=l_MIMn_s lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l_MIMn_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=MN1 L=0.15 W=36 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l_MN1_d lab=tank_p}
C {lab_pin.sym} 240 440 0 1 {name=l_MN1_g lab=gate_p}
C {lab_pin.sym} 280 470 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l_MN1_b lab=vss}
T {W 36, gm within 10% of pmos pair at vcm} 300 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=MN2 L=0.15 W=36 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l_MN2_d lab=tank_n}
C {lab_pin.sym} 500 440 0 1 {name=l_MN2_g lab=gate_n}
C {lab_pin.sym} 540 470 0 0 {name=l_MN2_s lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l_MN2_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 440 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 410 0 0 {name=l_CC1_c0 lab=tank_n}
C {lab_pin.sym} 780 470 0 0 {name=l_CC1_c1 lab=gate_p}
T {coupling 0.52 pF, 11x the nmos gate and switch load} 820 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 440 0 0 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l_CC2_c0 lab=tank_p}
C {lab_pin.sym} 1040 470 0 0 {name=l_CC2_c1 lab=gate_n}
C {sky130_fd_pr/res_high_po.sym} 1300 440 0 0 {name=RG1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 410 0 0 {name=l_RG1_p lab=gate_p}
C {lab_pin.sym} 1300 470 0 0 {name=l_RG1_m lab=vb}
C {lab_pin.sym} 1280 440 0 1 {name=l_RG1_b lab=vss}
T {gate bias 20k, high pass near 20 MHz} 1340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 440 0 0 {name=RG2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 410 0 0 {name=l_RG2_p lab=gate_n}
C {lab_pin.sym} 1560 470 0 0 {name=l_RG2_m lab=vb}
C {lab_pin.sym} 1540 440 0 1 {name=l_RG2_b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 440 0 0 {name=MSN1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 410 0 0 {name=l_MSN1_d lab=tank_n}
C {lab_pin.sym} 1800 440 0 1 {name=l_MSN1_g lab=modeb}
C {lab_pin.sym} 1840 470 0 0 {name=l_MSN1_s lab=gate_p}
C {lab_pin.sym} 1840 440 0 0 {name=l_MSN1_b lab=vss}
T {direct mode switch, small for low gate node cap, lvt pair passes the 0.9 V tank level at ss_cold} 1860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=MSP1 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l_MSP1_s lab=gate_p}
C {lab_pin.sym} -20 660 0 1 {name=l_MSP1_g lab=mode}
C {lab_pin.sym} 20 690 0 0 {name=l_MSP1_d lab=tank_n}
C {lab_pin.sym} 20 660 0 0 {name=l_MSP1_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 660 0 0 {name=MSN2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l_MSN2_d lab=tank_p}
C {lab_pin.sym} 240 660 0 1 {name=l_MSN2_g lab=modeb}
C {lab_pin.sym} 280 690 0 0 {name=l_MSN2_s lab=gate_n}
C {lab_pin.sym} 280 660 0 0 {name=l_MSN2_b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 660 0 0 {name=MSP2 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l_MSP2_s lab=gate_n}
C {lab_pin.sym} 500 660 0 1 {name=l_MSP2_g lab=mode}
C {lab_pin.sym} 540 690 0 0 {name=l_MSP2_d lab=tank_p}
C {lab_pin.sym} 540 660 0 0 {name=l_MSP2_b lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 780 660 0 0 {name=RS1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 630 0 0 {name=l_RS1_p lab=tank_p}
C {lab_pin.sym} 780 690 0 0 {name=l_RS1_m lab=vcm}
C {lab_pin.sym} 760 660 0 1 {name=l_RS1_b lab=vss}
T {vcm sense 20k each, under 1% of tank loss} 820 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 660 0 0 {name=RS2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 630 0 0 {name=l_RS2_p lab=tank_n}
C {lab_pin.sym} 1040 690 0 0 {name=l_RS2_m lab=vcm}
C {lab_pin.sym} 1020 660 0 1 {name=l_RS2_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 660 0 0 {name=RSH W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 630 0 0 {name=l_RSH_p lab=vcm}
C {lab_pin.sym} 1300 690 0 0 {name=l_RSH_m lab=vb}
C {lab_pin.sym} 1280 660 0 1 {name=l_RSH_b lab=vss}
T {dV = ishift x 21k, about 0.22 V} 1340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MSH1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l_MSH1_d lab=ishift}
C {lab_pin.sym} 1540 660 0 1 {name=l_MSH1_g lab=ishift}
C {lab_pin.sym} 1580 690 0 0 {name=l_MSH1_s lab=vss}
C {lab_pin.sym} 1580 660 0 0 {name=l_MSH1_b lab=vss}
T {ishift mirror, W 4 L 4 for low flicker at the same W/L} 1600 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 660 0 0 {name=MSH2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l_MSH2_d lab=vb}
C {lab_pin.sym} 1800 660 0 1 {name=l_MSH2_g lab=shgate}
C {lab_pin.sym} 1840 690 0 0 {name=l_MSH2_s lab=vss}
C {lab_pin.sym} 1840 660 0 0 {name=l_MSH2_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=CVB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l_CVB_c0 lab=vb}
C {lab_pin.sym} 0 910 0 0 {name=l_CVB_c1 lab=vss}
T {vb bypass keeps level shift noise off the gates} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 880 0 0 {name=MVP0 L=0.35 W=5 nf=1 mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l_MVP0_s lab=var_p}
C {lab_pin.sym} 240 880 0 1 {name=l_MVP0_g lab=vctrl}
C {lab_pin.sym} 280 910 0 0 {name=l_MVP0_d lab=var_p}
C {lab_pin.sym} 280 880 0 0 {name=l_MVP0_b lab=var_p}
T {upper section, lvt c-v step at vvar - 0.50 V keeps the gain up to vdd - 0.35 V} 300 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 880 0 0 {name=CVP model=cap_mim_m3_1 W=37 L=37 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l_CVP_c0 lab=tank_p}
C {lab_pin.sym} 520 910 0 0 {name=l_CVP_c1 lab=var_p}
T {8x varactor max capacitance} 560 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 880 0 0 {name=RVP W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 850 0 0 {name=l_RVP_p lab=var_p}
C {lab_pin.sym} 780 910 0 0 {name=l_RVP_m lab=vvar}
C {lab_pin.sym} 760 880 0 1 {name=l_RVP_b lab=vss}
T {4.3k, well settles in 15 ns, costs about 1% of tank amplitude} 820 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 880 0 0 {name=MVN0 L=0.35 W=5 nf=1 mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l_MVN0_s lab=var_n}
C {lab_pin.sym} 1020 880 0 1 {name=l_MVN0_g lab=vctrl}
C {lab_pin.sym} 1060 910 0 0 {name=l_MVN0_d lab=var_n}
C {lab_pin.sym} 1060 880 0 0 {name=l_MVN0_b lab=var_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 880 0 0 {name=CVN model=cap_mim_m3_1 W=37 L=37 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l_CVN_c0 lab=tank_n}
C {lab_pin.sym} 1300 910 0 0 {name=l_CVN_c1 lab=var_n}
T {8x varactor max capacitance} 1340 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 880 0 0 {name=RVN W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 850 0 0 {name=l_RVN_p lab=var_n}
C {lab_pin.sym} 1560 910 0 0 {name=l_RVN_m lab=vvar}
C {lab_pin.sym} 1540 880 0 1 {name=l_RVN_b lab=vss}
T {4.3k, well settles in 15 ns, costs about 1% of tank amplitude} 1600 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 880 0 0 {name=MIB0p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 850 0 0 {name=l_MIB0p_s lab=vdd}
C {lab_pin.sym} 1800 880 0 1 {name=l_MIB0p_g lab=band0}
C {lab_pin.sym} 1840 910 0 0 {name=l_MIB0p_d lab=band0b}
C {lab_pin.sym} 1840 880 0 0 {name=l_MIB0p_b lab=vdd}
T {logic inverter} 1860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MIB0n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l_MIB0n_d lab=band0b}
C {lab_pin.sym} -20 1100 0 1 {name=l_MIB0n_g lab=band0}
C {lab_pin.sym} 20 1130 0 0 {name=l_MIB0n_s lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l_MIB0n_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1100 0 0 {name=CB0P model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l_CB0P_c0 lab=tank_p}
C {lab_pin.sym} 260 1130 0 0 {name=l_CB0P_c1 lab=bank0_p}
T {bank bit 0, 1 lsb less the pushing of its tail slice} 300 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1100 0 0 {name=CB0N model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l_CB0N_c0 lab=tank_n}
C {lab_pin.sym} 520 1130 0 0 {name=l_CB0N_c1 lab=bank0_n}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=MB0 L=0.15 W=56 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l_MB0_d lab=bank0_p}
C {lab_pin.sym} 760 1100 0 1 {name=l_MB0_g lab=band0b}
C {lab_pin.sym} 800 1130 0 0 {name=l_MB0_s lab=bank0_n}
C {lab_pin.sym} 800 1100 0 0 {name=l_MB0_b lab=vss}
T {on for bit 0, wide for bank Q at ss_hot} 820 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1100 0 0 {name=RB0P W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1070 0 0 {name=l_RB0P_p lab=bank0_p}
C {lab_pin.sym} 1040 1130 0 0 {name=l_RB0P_m lab=band0}
C {lab_pin.sym} 1020 1100 0 1 {name=l_RB0P_b lab=vss}
T {off switch nodes to vdd cut junction cap} 1080 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1100 0 0 {name=RB0N W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1070 0 0 {name=l_RB0N_p lab=bank0_n}
C {lab_pin.sym} 1300 1130 0 0 {name=l_RB0N_m lab=band0}
C {lab_pin.sym} 1280 1100 0 1 {name=l_RB0N_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1100 0 0 {name=MIB1p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l_MIB1p_s lab=vdd}
C {lab_pin.sym} 1540 1100 0 1 {name=l_MIB1p_g lab=band1}
C {lab_pin.sym} 1580 1130 0 0 {name=l_MIB1p_d lab=band1b}
C {lab_pin.sym} 1580 1100 0 0 {name=l_MIB1p_b lab=vdd}
T {logic inverter} 1600 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1100 0 0 {name=MIB1n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 0 {name=l_MIB1n_d lab=band1b}
C {lab_pin.sym} 1800 1100 0 1 {name=l_MIB1n_g lab=band1}
C {lab_pin.sym} 1840 1130 0 0 {name=l_MIB1n_s lab=vss}
C {lab_pin.sym} 1840 1100 0 0 {name=l_MIB1n_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=CB1P model=cap_mim_m3_1 W=5.9 L=5.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l_CB1P_c0 lab=tank_p}
C {lab_pin.sym} 0 1350 0 0 {name=l_CB1P_c1 lab=bank1_p}
T {bank bit 1, 1.6 lsb less the pushing of its tail slice} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1320 0 0 {name=CB1N model=cap_mim_m3_1 W=5.9 L=5.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 260 1290 0 0 {name=l_CB1N_c0 lab=tank_n}
C {lab_pin.sym} 260 1350 0 0 {name=l_CB1N_c1 lab=bank1_n}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=MB1 L=0.15 W=56 nf=8 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l_MB1_d lab=bank1_p}
C {lab_pin.sym} 500 1320 0 1 {name=l_MB1_g lab=band1b}
C {lab_pin.sym} 540 1350 0 0 {name=l_MB1_s lab=bank1_n}
C {lab_pin.sym} 540 1320 0 0 {name=l_MB1_b lab=vss}
T {on for bit 0, wide for bank Q at ss_hot} 560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1320 0 0 {name=RB1P W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1290 0 0 {name=l_RB1P_p lab=bank1_p}
C {lab_pin.sym} 780 1350 0 0 {name=l_RB1P_m lab=band1}
C {lab_pin.sym} 760 1320 0 1 {name=l_RB1P_b lab=vss}
T {off switch nodes to vdd cut junction cap} 820 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1320 0 0 {name=RB1N W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1290 0 0 {name=l_RB1N_p lab=bank1_n}
C {lab_pin.sym} 1040 1350 0 0 {name=l_RB1N_m lab=band1}
C {lab_pin.sym} 1020 1320 0 1 {name=l_RB1N_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1320 0 0 {name=MIB2p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 0 {name=l_MIB2p_s lab=vdd}
C {lab_pin.sym} 1280 1320 0 1 {name=l_MIB2p_g lab=band2}
C {lab_pin.sym} 1320 1350 0 0 {name=l_MIB2p_d lab=band2b}
C {lab_pin.sym} 1320 1320 0 0 {name=l_MIB2p_b lab=vdd}
T {logic inverter} 1340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=MIB2n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l_MIB2n_d lab=band2b}
C {lab_pin.sym} 1540 1320 0 1 {name=l_MIB2n_g lab=band2}
C {lab_pin.sym} 1580 1350 0 0 {name=l_MIB2n_s lab=vss}
C {lab_pin.sym} 1580 1320 0 0 {name=l_MIB2n_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1320 0 0 {name=CB2P model=cap_mim_m3_1 W=5.9 L=5.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l_CB2P_c0 lab=tank_p}
C {lab_pin.sym} 1820 1350 0 0 {name=l_CB2P_c1 lab=bank2_p}
T {bank bit 2, 3.2 lsb less the pushing of its tail slice} 1860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1540 0 0 {name=CB2N model=cap_mim_m3_1 W=5.9 L=5.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l_CB2N_c0 lab=tank_n}
C {lab_pin.sym} 0 1570 0 0 {name=l_CB2N_c1 lab=bank2_n}
C {sky130_fd_pr/nfet_01v8.sym} 260 1540 0 0 {name=MB2 L=0.15 W=56 nf=8 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1510 0 0 {name=l_MB2_d lab=bank2_p}
C {lab_pin.sym} 240 1540 0 1 {name=l_MB2_g lab=band2b}
C {lab_pin.sym} 280 1570 0 0 {name=l_MB2_s lab=bank2_n}
C {lab_pin.sym} 280 1540 0 0 {name=l_MB2_b lab=vss}
T {on for bit 0, wide for bank Q at ss_hot} 300 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1540 0 0 {name=RB2P W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1510 0 0 {name=l_RB2P_p lab=bank2_p}
C {lab_pin.sym} 520 1570 0 0 {name=l_RB2P_m lab=band2}
C {lab_pin.sym} 500 1540 0 1 {name=l_RB2P_b lab=vss}
T {off switch nodes to vdd cut junction cap} 560 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1540 0 0 {name=RB2N W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1510 0 0 {name=l_RB2N_p lab=bank2_n}
C {lab_pin.sym} 780 1570 0 0 {name=l_RB2N_m lab=band2}
C {lab_pin.sym} 760 1540 0 1 {name=l_RB2N_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1540 0 0 {name=CFP model=cap_mim_m3_1 W=14.4 L=14.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1510 0 0 {name=l_CFP_c0 lab=tank_p}
C {lab_pin.sym} 1040 1570 0 0 {name=l_CFP_c1 lab=vss}
T {padding puts band 7 top near 5.35 GHz} 1080 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1540 0 0 {name=CFN model=cap_mim_m3_1 W=14.4 L=14.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 0 {name=l_CFN_c0 lab=tank_n}
C {lab_pin.sym} 1300 1570 0 0 {name=l_CFN_c1 lab=vss}
C {capa.sym} 1560 1540 0 0 {name=CWP m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1510 0 0 {name=l_CWP_p lab=tank_p}
C {lab_pin.sym} 1560 1570 0 0 {name=l_CWP_m lab=vss}
T {estimated wire load} 1600 1470 0 0 0.2 0.2 {}
C {capa.sym} 1820 1540 0 0 {name=CWN m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1510 0 0 {name=l_CWN_p lab=tank_n}
C {lab_pin.sym} 1820 1570 0 0 {name=l_CWN_m lab=vss}
T {estimated wire load} 1860 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1760 0 0 {name=MVP1 L=0.5 W=5 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1730 0 0 {name=l_MVP1_s lab=var_p}
C {lab_pin.sym} 240 1760 0 1 {name=l_MVP1_g lab=vctrl}
C {lab_pin.sym} 280 1790 0 0 {name=l_MVP1_d lab=var_p}
C {lab_pin.sym} 280 1760 0 0 {name=l_MVP1_b lab=var_p}
T {lower section, c-v step at vvar - 0.84 V, 0.35 V below the upper one at every corner} 300 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1760 0 0 {name=MVN1 L=0.5 W=5 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l_MVN1_s lab=var_n}
C {lab_pin.sym} 1020 1760 0 1 {name=l_MVN1_g lab=vctrl}
C {lab_pin.sym} 1060 1790 0 0 {name=l_MVN1_d lab=var_n}
C {lab_pin.sym} 1060 1760 0 0 {name=l_MVN1_b lab=var_n}
T {lower section, matches MVP1} 1080 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1980 0 0 {name=RF W=0.35 L=163 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1950 0 0 {name=l_RF_p lab=pfilt}
C {lab_pin.sym} 0 2010 0 0 {name=l_RF_m lab=pbias}
C {lab_pin.sym} -20 1980 0 1 {name=l_RF_b lab=vss}
T {1.2 Mohm with 29 pF, pole near 5 kHz, bias noise at 1 MHz below the tail thermal noise} 40 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1980 0 0 {name=MFS L=0.35 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1950 0 0 {name=l_MFS_s lab=pfilt}
C {lab_pin.sym} 240 1980 0 1 {name=l_MFS_g lab=dlyd}
C {lab_pin.sym} 280 2010 0 0 {name=l_MFS_d lab=pbias}
C {lab_pin.sym} 280 1980 0 0 {name=l_MFS_b lab=vdd}
T {shorts RF while disabled and for 350 ns after enable, lvt as MEP} 300 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1980 0 0 {name=MFD L=0.35 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1950 0 0 {name=l_MFD_s lab=pbias}
C {lab_pin.sym} 500 1980 0 1 {name=l_MFD_g lab=dlyb}
C {lab_pin.sym} 540 2010 0 0 {name=l_MFD_d lab=pbias}
C {lab_pin.sym} 540 1980 0 0 {name=l_MFD_b lab=vdd}
T {half-size dummy takes back the charge MFS injects as it opens} 560 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1980 0 0 {name=CPM L=8 W=20 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1950 0 0 {name=l_CPM_s lab=vdd}
C {lab_pin.sym} 760 1980 0 1 {name=l_CPM_g lab=pbias}
C {lab_pin.sym} 800 2010 0 0 {name=l_CPM_d lab=vdd}
C {lab_pin.sym} 800 1980 0 0 {name=l_CPM_b lab=vdd}
T {24 pF gate cap to vdd, inverted at every corner} 820 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2200 0 0 {name=RD W=0.35 L=68 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 0 {name=l_RD_p lab=vco_en}
C {lab_pin.sym} 0 2230 0 0 {name=l_RD_m lab=dly}
C {lab_pin.sym} -20 2200 0 1 {name=l_RD_b lab=vss}
T {500k into CD, sets the settle window} 40 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2200 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 2170 0 0 {name=l_CD_c0 lab=dly}
C {lab_pin.sym} 260 2230 0 0 {name=l_CD_c1 lab=vss}
T {1 pF} 300 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2200 0 0 {name=MDR L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l_MDR_d lab=dly}
C {lab_pin.sym} 500 2200 0 1 {name=l_MDR_g lab=enb}
C {lab_pin.sym} 540 2230 0 0 {name=l_MDR_s lab=vss}
C {lab_pin.sym} 540 2200 0 0 {name=l_MDR_b lab=vss}
T {clears dly at once when disabled} 560 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2200 0 0 {name=MI3p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l_MI3p_s lab=vdd}
C {lab_pin.sym} 760 2200 0 1 {name=l_MI3p_g lab=dly}
C {lab_pin.sym} 800 2230 0 0 {name=l_MI3p_d lab=dlyb}
C {lab_pin.sym} 800 2200 0 0 {name=l_MI3p_b lab=vdd}
T {logic inverter} 820 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2200 0 0 {name=MI3n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l_MI3n_d lab=dlyb}
C {lab_pin.sym} 1020 2200 0 1 {name=l_MI3n_g lab=dly}
C {lab_pin.sym} 1060 2230 0 0 {name=l_MI3n_s lab=vss}
C {lab_pin.sym} 1060 2200 0 0 {name=l_MI3n_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2200 0 0 {name=MI4p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l_MI4p_s lab=vdd}
C {lab_pin.sym} 1280 2200 0 1 {name=l_MI4p_g lab=dlyb}
C {lab_pin.sym} 1320 2230 0 0 {name=l_MI4p_d lab=dlyd}
C {lab_pin.sym} 1320 2200 0 0 {name=l_MI4p_b lab=vdd}
T {logic inverter} 1340 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2200 0 0 {name=MI4n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 0 {name=l_MI4n_d lab=dlyd}
C {lab_pin.sym} 1540 2200 0 1 {name=l_MI4n_g lab=dlyb}
C {lab_pin.sym} 1580 2230 0 0 {name=l_MI4n_s lab=vss}
C {lab_pin.sym} 1580 2200 0 0 {name=l_MI4n_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2080 220 0 0 {name=RDA W=2 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 190 0 0 {name=l_RDA_p lab=dump2}
C {lab_pin.sym} 2080 250 0 0 {name=l_RDA_m lab=vss}
C {lab_pin.sym} 2060 220 0 1 {name=l_RDA_b lab=vss}
T {holds the dumped slice drain near psrc, so its gate charge is unchanged} 2120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 440 0 0 {name=RDB W=1 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 410 0 0 {name=l_RDB_p lab=dump1}
C {lab_pin.sym} 2080 470 0 0 {name=l_RDB_m lab=vss}
C {lab_pin.sym} 2060 440 0 1 {name=l_RDB_b lab=vss}
T {as RDA at half the current} 2120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2080 660 0 0 {name=RSF W=0.35 L=136 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 630 0 0 {name=l_RSF_p lab=ishift}
C {lab_pin.sym} 2080 690 0 0 {name=l_RSF_m lab=shgate}
C {lab_pin.sym} 2060 660 0 1 {name=l_RSF_b lab=vss}
T {1 Mohm with CSF, pole near 50 kHz keeps ishift and mirror flicker off vb} 2120 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 880 0 0 {name=CSF model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 850 0 0 {name=l_CSF_c0 lab=shgate}
C {lab_pin.sym} 2080 910 0 0 {name=l_CSF_c1 lab=vss}
T {3.2 pF} 2120 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1100 0 0 {name=CMP model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1070 0 0 {name=l_CMP_c0 lab=tank_p}
C {lab_pin.sym} 2080 1130 0 0 {name=l_CMP_c1 lab=mcap_p}
T {mode cap, 0.67 of bit 0, offsets the extra gate load of direct mode with lvt switches} 2120 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1320 0 0 {name=CMN model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1290 0 0 {name=l_CMN_c0 lab=tank_n}
C {lab_pin.sym} 2080 1350 0 0 {name=l_CMN_c1 lab=mcap_n}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1540 0 0 {name=MMC L=0.15 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1510 0 0 {name=l_MMC_d lab=mcap_p}
C {lab_pin.sym} 2060 1540 0 1 {name=l_MMC_g lab=mode}
C {lab_pin.sym} 2100 1570 0 0 {name=l_MMC_s lab=mcap_n}
C {lab_pin.sym} 2100 1540 0 0 {name=l_MMC_b lab=vss}
T {on in coupled mode, scaled from MB0} 2120 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 1760 0 0 {name=RMP W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 1730 0 0 {name=l_RMP_p lab=mcap_p}
C {lab_pin.sym} 2080 1790 0 0 {name=l_RMP_m lab=modeb}
C {lab_pin.sym} 2060 1760 0 1 {name=l_RMP_b lab=vss}
T {off switch nodes to vdd cut junction cap} 2120 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 1980 0 0 {name=RMN W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 1950 0 0 {name=l_RMN_p lab=mcap_n}
C {lab_pin.sym} 2080 2010 0 0 {name=l_RMN_m lab=modeb}
C {lab_pin.sym} 2060 1980 0 1 {name=l_RMN_b lab=vss}
