v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 40 0 0 {name=p2 lab=fb}
C {opin.sym} 0 80 0 0 {name=p3 lab=up}
C {opin.sym} 0 120 0 0 {name=p4 lab=upb}
C {opin.sym} 0 160 0 0 {name=p5 lab=dn}
C {opin.sym} 0 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mu1p0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l2 lab=ux1}
C {lab_pin.sym} 380 0 0 1 {name=l3 lab=ux4}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
T {nand flop, d tied high} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=Mu1p1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 780 30 0 0 {name=l6 lab=ux1}
C {lab_pin.sym} 740 0 0 1 {name=l7 lab=ux2}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=Mu1n0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=ux1}
C {lab_pin.sym} 1140 30 0 0 {name=l10 lab=u1_s0}
C {lab_pin.sym} 1100 0 0 1 {name=l11 lab=ux4}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=Mu1n1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 lab=u1_s0}
C {lab_pin.sym} 1500 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l15 lab=ux2}
C {lab_pin.sym} 1500 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 0 0 0 {name=Mu2p0 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1860 30 0 0 {name=l18 lab=ux2}
C {lab_pin.sym} 1820 0 0 1 {name=l19 lab=ux1}
C {lab_pin.sym} 1860 0 0 0 {name=l20 lab=vdd}
T {clear path widened, the reset delay sits after the reset nand} 1880 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Mu2p1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2220 30 0 0 {name=l22 lab=ux2}
C {lab_pin.sym} 2180 0 0 1 {name=l23 lab=rstb}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=Mu2p2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2580 30 0 0 {name=l26 lab=ux2}
C {lab_pin.sym} 2540 0 0 1 {name=l27 lab=refi}
C {lab_pin.sym} 2580 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2920 0 0 0 {name=Mu2n0 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -30 0 0 {name=l29 lab=ux2}
C {lab_pin.sym} 2940 30 0 0 {name=l30 lab=u2_s0}
C {lab_pin.sym} 2900 0 0 1 {name=l31 lab=ux1}
C {lab_pin.sym} 2940 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=Mu2n1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l33 lab=u2_s0}
C {lab_pin.sym} 420 290 0 0 {name=l34 lab=u2_s1}
C {lab_pin.sym} 380 260 0 1 {name=l35 lab=rstb}
C {lab_pin.sym} 420 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=Mu2n2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 230 0 0 {name=l37 lab=u2_s1}
C {lab_pin.sym} 780 290 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l39 lab=refi}
C {lab_pin.sym} 780 260 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 260 0 0 {name=Mu3p0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1140 290 0 0 {name=l42 lab=ux3}
C {lab_pin.sym} 1100 260 0 1 {name=l43 lab=ux2}
C {lab_pin.sym} 1140 260 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 260 0 0 {name=Mu3p1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1500 290 0 0 {name=l46 lab=ux3}
C {lab_pin.sym} 1460 260 0 1 {name=l47 lab=refi}
C {lab_pin.sym} 1500 260 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 260 0 0 {name=Mu3p2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1860 290 0 0 {name=l50 lab=ux3}
C {lab_pin.sym} 1820 260 0 1 {name=l51 lab=ux4}
C {lab_pin.sym} 1860 260 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 260 0 0 {name=Mu3n0 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l53 lab=ux3}
C {lab_pin.sym} 2220 290 0 0 {name=l54 lab=u3_s0}
C {lab_pin.sym} 2180 260 0 1 {name=l55 lab=ux2}
C {lab_pin.sym} 2220 260 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 260 0 0 {name=Mu3n1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 230 0 0 {name=l57 lab=u3_s0}
C {lab_pin.sym} 2580 290 0 0 {name=l58 lab=u3_s1}
C {lab_pin.sym} 2540 260 0 1 {name=l59 lab=refi}
C {lab_pin.sym} 2580 260 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2920 260 0 0 {name=Mu3n2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 230 0 0 {name=l61 lab=u3_s1}
C {lab_pin.sym} 2940 290 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2900 260 0 1 {name=l63 lab=ux4}
C {lab_pin.sym} 2940 260 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=Mu4p0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 420 550 0 0 {name=l66 lab=ux4}
C {lab_pin.sym} 380 520 0 1 {name=l67 lab=ux3}
C {lab_pin.sym} 420 520 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 520 0 0 {name=Mu4p1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 780 550 0 0 {name=l70 lab=ux4}
C {lab_pin.sym} 740 520 0 1 {name=l71 lab=rstb}
C {lab_pin.sym} 780 520 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 520 0 0 {name=Mu4n0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 490 0 0 {name=l73 lab=ux4}
C {lab_pin.sym} 1140 550 0 0 {name=l74 lab=u4_s0}
C {lab_pin.sym} 1100 520 0 1 {name=l75 lab=ux3}
C {lab_pin.sym} 1140 520 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 520 0 0 {name=Mu4n1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l77 lab=u4_s0}
C {lab_pin.sym} 1500 550 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l79 lab=rstb}
C {lab_pin.sym} 1500 520 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 520 0 0 {name=Mu5p0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 490 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1860 550 0 0 {name=l82 lab=qu}
C {lab_pin.sym} 1820 520 0 1 {name=l83 lab=ux2}
C {lab_pin.sym} 1860 520 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 520 0 0 {name=Mu5p1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 490 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2220 550 0 0 {name=l86 lab=qu}
C {lab_pin.sym} 2180 520 0 1 {name=l87 lab=uqb}
C {lab_pin.sym} 2220 520 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 520 0 0 {name=Mu5n0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 490 0 0 {name=l89 lab=qu}
C {lab_pin.sym} 2580 550 0 0 {name=l90 lab=u5_s0}
C {lab_pin.sym} 2540 520 0 1 {name=l91 lab=ux2}
C {lab_pin.sym} 2580 520 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2920 520 0 0 {name=Mu5n1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 490 0 0 {name=l93 lab=u5_s0}
C {lab_pin.sym} 2940 550 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2900 520 0 1 {name=l95 lab=uqb}
C {lab_pin.sym} 2940 520 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=Mu6p0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 420 810 0 0 {name=l98 lab=uqb}
C {lab_pin.sym} 380 780 0 1 {name=l99 lab=qu}
C {lab_pin.sym} 420 780 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 780 0 0 {name=Mu6p1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 780 810 0 0 {name=l102 lab=uqb}
C {lab_pin.sym} 740 780 0 1 {name=l103 lab=ux3}
C {lab_pin.sym} 780 780 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 780 0 0 {name=Mu6p2 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 750 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1140 810 0 0 {name=l106 lab=uqb}
C {lab_pin.sym} 1100 780 0 1 {name=l107 lab=rstb}
C {lab_pin.sym} 1140 780 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 780 0 0 {name=Mu6n0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l109 lab=uqb}
C {lab_pin.sym} 1500 810 0 0 {name=l110 lab=u6_s0}
C {lab_pin.sym} 1460 780 0 1 {name=l111 lab=qu}
C {lab_pin.sym} 1500 780 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 780 0 0 {name=Mu6n1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 750 0 0 {name=l113 lab=u6_s0}
C {lab_pin.sym} 1860 810 0 0 {name=l114 lab=u6_s1}
C {lab_pin.sym} 1820 780 0 1 {name=l115 lab=ux3}
C {lab_pin.sym} 1860 780 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 780 0 0 {name=Mu6n2 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 750 0 0 {name=l117 lab=u6_s1}
C {lab_pin.sym} 2220 810 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2180 780 0 1 {name=l119 lab=rstb}
C {lab_pin.sym} 2220 780 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 780 0 0 {name=Md1p0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 750 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2580 810 0 0 {name=l122 lab=dx1}
C {lab_pin.sym} 2540 780 0 1 {name=l123 lab=dx4}
C {lab_pin.sym} 2580 780 0 0 {name=l124 lab=vdd}
T {nand flop, d tied high} 2600 700 0 0 0.2 0.2 {}
T {Q and QB gates W 6, wide so up and dn edges match with mismatch} 1880 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 780 0 0 {name=Md1p1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 750 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2940 810 0 0 {name=l126 lab=dx1}
C {lab_pin.sym} 2900 780 0 1 {name=l127 lab=dx2}
C {lab_pin.sym} 2940 780 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=Md1n0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l129 lab=dx1}
C {lab_pin.sym} 420 1070 0 0 {name=l130 lab=d1_s0}
C {lab_pin.sym} 380 1040 0 1 {name=l131 lab=dx4}
C {lab_pin.sym} 420 1040 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 1040 0 0 {name=Md1n1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1010 0 0 {name=l133 lab=d1_s0}
C {lab_pin.sym} 780 1070 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 740 1040 0 1 {name=l135 lab=dx2}
C {lab_pin.sym} 780 1040 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1040 0 0 {name=Md2p0 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1010 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1140 1070 0 0 {name=l138 lab=dx2}
C {lab_pin.sym} 1100 1040 0 1 {name=l139 lab=dx1}
C {lab_pin.sym} 1140 1040 0 0 {name=l140 lab=vdd}
T {clear path widened, the reset delay sits after the reset nand} 1160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1040 0 0 {name=Md2p1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1010 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1500 1070 0 0 {name=l142 lab=dx2}
C {lab_pin.sym} 1460 1040 0 1 {name=l143 lab=rstb}
C {lab_pin.sym} 1500 1040 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1040 0 0 {name=Md2p2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1010 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1860 1070 0 0 {name=l146 lab=dx2}
C {lab_pin.sym} 1820 1040 0 1 {name=l147 lab=fbi}
C {lab_pin.sym} 1860 1040 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1040 0 0 {name=Md2n0 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1010 0 0 {name=l149 lab=dx2}
C {lab_pin.sym} 2220 1070 0 0 {name=l150 lab=d2_s0}
C {lab_pin.sym} 2180 1040 0 1 {name=l151 lab=dx1}
C {lab_pin.sym} 2220 1040 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1040 0 0 {name=Md2n1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1010 0 0 {name=l153 lab=d2_s0}
C {lab_pin.sym} 2580 1070 0 0 {name=l154 lab=d2_s1}
C {lab_pin.sym} 2540 1040 0 1 {name=l155 lab=rstb}
C {lab_pin.sym} 2580 1040 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2920 1040 0 0 {name=Md2n2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 1010 0 0 {name=l157 lab=d2_s1}
C {lab_pin.sym} 2940 1070 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2900 1040 0 1 {name=l159 lab=fbi}
C {lab_pin.sym} 2940 1040 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=Md3p0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 420 1330 0 0 {name=l162 lab=dx3}
C {lab_pin.sym} 380 1300 0 1 {name=l163 lab=dx2}
C {lab_pin.sym} 420 1300 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 1300 0 0 {name=Md3p1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1270 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 780 1330 0 0 {name=l166 lab=dx3}
C {lab_pin.sym} 740 1300 0 1 {name=l167 lab=fbi}
C {lab_pin.sym} 780 1300 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1300 0 0 {name=Md3p2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1270 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1140 1330 0 0 {name=l170 lab=dx3}
C {lab_pin.sym} 1100 1300 0 1 {name=l171 lab=dx4}
C {lab_pin.sym} 1140 1300 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1300 0 0 {name=Md3n0 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l173 lab=dx3}
C {lab_pin.sym} 1500 1330 0 0 {name=l174 lab=d3_s0}
C {lab_pin.sym} 1460 1300 0 1 {name=l175 lab=dx2}
C {lab_pin.sym} 1500 1300 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1300 0 0 {name=Md3n1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1270 0 0 {name=l177 lab=d3_s0}
C {lab_pin.sym} 1860 1330 0 0 {name=l178 lab=d3_s1}
C {lab_pin.sym} 1820 1300 0 1 {name=l179 lab=fbi}
C {lab_pin.sym} 1860 1300 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=Md3n2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 0 {name=l181 lab=d3_s1}
C {lab_pin.sym} 2220 1330 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 2180 1300 0 1 {name=l183 lab=dx4}
C {lab_pin.sym} 2220 1300 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1300 0 0 {name=Md4p0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1270 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2580 1330 0 0 {name=l186 lab=dx4}
C {lab_pin.sym} 2540 1300 0 1 {name=l187 lab=dx3}
C {lab_pin.sym} 2580 1300 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1300 0 0 {name=Md4p1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 1270 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2940 1330 0 0 {name=l190 lab=dx4}
C {lab_pin.sym} 2900 1300 0 1 {name=l191 lab=rstb}
C {lab_pin.sym} 2940 1300 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=Md4n0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l193 lab=dx4}
C {lab_pin.sym} 420 1590 0 0 {name=l194 lab=d4_s0}
C {lab_pin.sym} 380 1560 0 1 {name=l195 lab=dx3}
C {lab_pin.sym} 420 1560 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 1560 0 0 {name=Md4n1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1530 0 0 {name=l197 lab=d4_s0}
C {lab_pin.sym} 780 1590 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 740 1560 0 1 {name=l199 lab=rstb}
C {lab_pin.sym} 780 1560 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1560 0 0 {name=Md5p0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1530 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1140 1590 0 0 {name=l202 lab=qd}
C {lab_pin.sym} 1100 1560 0 1 {name=l203 lab=dx2}
C {lab_pin.sym} 1140 1560 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1560 0 0 {name=Md5p1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1530 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1500 1590 0 0 {name=l206 lab=qd}
C {lab_pin.sym} 1460 1560 0 1 {name=l207 lab=dqb}
C {lab_pin.sym} 1500 1560 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1560 0 0 {name=Md5n0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1530 0 0 {name=l209 lab=qd}
C {lab_pin.sym} 1860 1590 0 0 {name=l210 lab=d5_s0}
C {lab_pin.sym} 1820 1560 0 1 {name=l211 lab=dx2}
C {lab_pin.sym} 1860 1560 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1560 0 0 {name=Md5n1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1530 0 0 {name=l213 lab=d5_s0}
C {lab_pin.sym} 2220 1590 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 2180 1560 0 1 {name=l215 lab=dqb}
C {lab_pin.sym} 2220 1560 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1560 0 0 {name=Md6p0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1530 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2580 1590 0 0 {name=l218 lab=dqb}
C {lab_pin.sym} 2540 1560 0 1 {name=l219 lab=qd}
C {lab_pin.sym} 2580 1560 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1560 0 0 {name=Md6p1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 1530 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2940 1590 0 0 {name=l222 lab=dqb}
C {lab_pin.sym} 2900 1560 0 1 {name=l223 lab=dx3}
C {lab_pin.sym} 2940 1560 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1820 0 0 {name=Md6p2 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 420 1850 0 0 {name=l226 lab=dqb}
C {lab_pin.sym} 380 1820 0 1 {name=l227 lab=rstb}
C {lab_pin.sym} 420 1820 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 1820 0 0 {name=Md6n0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1790 0 0 {name=l229 lab=dqb}
C {lab_pin.sym} 780 1850 0 0 {name=l230 lab=d6_s0}
C {lab_pin.sym} 740 1820 0 1 {name=l231 lab=qd}
C {lab_pin.sym} 780 1820 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1820 0 0 {name=Md6n1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1790 0 0 {name=l233 lab=d6_s0}
C {lab_pin.sym} 1140 1850 0 0 {name=l234 lab=d6_s1}
C {lab_pin.sym} 1100 1820 0 1 {name=l235 lab=dx3}
C {lab_pin.sym} 1140 1820 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1820 0 0 {name=Md6n2 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1790 0 0 {name=l237 lab=d6_s1}
C {lab_pin.sym} 1500 1850 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1460 1820 0 1 {name=l239 lab=rstb}
C {lab_pin.sym} 1500 1820 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1820 0 0 {name=Mrp0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1790 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1860 1850 0 0 {name=l242 lab=rstn}
C {lab_pin.sym} 1820 1820 0 1 {name=l243 lab=qu}
C {lab_pin.sym} 1860 1820 0 0 {name=l244 lab=vdd}
T {reset when up and dn are both high} 1880 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1820 0 0 {name=Mrp1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1790 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 2220 1850 0 0 {name=l246 lab=rstn}
C {lab_pin.sym} 2180 1820 0 1 {name=l247 lab=qd}
C {lab_pin.sym} 2220 1820 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1820 0 0 {name=Mrn0 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1790 0 0 {name=l249 lab=rstn}
C {lab_pin.sym} 2580 1850 0 0 {name=l250 lab=r_s0}
C {lab_pin.sym} 2540 1820 0 1 {name=l251 lab=qu}
C {lab_pin.sym} 2580 1820 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2920 1820 0 0 {name=Mrn1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 1790 0 0 {name=l253 lab=r_s0}
C {lab_pin.sym} 2940 1850 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 2900 1820 0 1 {name=l255 lab=qd}
C {lab_pin.sym} 2940 1820 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2080 0 0 {name=Muap L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 420 2110 0 0 {name=l258 lab=uqn}
C {lab_pin.sym} 380 2080 0 1 {name=l259 lab=qu}
C {lab_pin.sym} 420 2080 0 0 {name=l260 lab=vdd}
T {two inverters on the true output, 2x area for delay matching} 440 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2080 0 0 {name=Muan L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2050 0 0 {name=l261 lab=uqn}
C {lab_pin.sym} 780 2110 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 740 2080 0 1 {name=l263 lab=qu}
C {lab_pin.sym} 780 2080 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2080 0 0 {name=Mubp L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2050 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1140 2110 0 0 {name=l266 lab=up}
C {lab_pin.sym} 1100 2080 0 1 {name=l267 lab=uqn}
C {lab_pin.sym} 1140 2080 0 0 {name=l268 lab=vdd}
T {strong pull-down, the pmos switches cross low} 1160 2000 0 0 0.2 0.2 {}
T {Mucp W 3.5 centres the balance point over corners} 2600 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2080 0 0 {name=Mubn L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2050 0 0 {name=l269 lab=up}
C {lab_pin.sym} 1500 2110 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 1460 2080 0 1 {name=l271 lab=uqn}
C {lab_pin.sym} 1500 2080 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2080 0 0 {name=Mutp L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2050 0 0 {name=l273 lab=qu}
C {lab_pin.sym} 1860 2110 0 0 {name=l274 lab=uqt}
C {lab_pin.sym} 1820 2080 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1860 2080 0 0 {name=l276 lab=vdd}
T {always-on pass gate matches one inverter delay} 1880 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2080 0 0 {name=Mutn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2050 0 0 {name=l277 lab=uqt}
C {lab_pin.sym} 2220 2110 0 0 {name=l278 lab=qu}
C {lab_pin.sym} 2180 2080 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 2220 2080 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 2080 0 0 {name=Mucp L=0.15 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 2050 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 2580 2110 0 0 {name=l282 lab=upb}
C {lab_pin.sym} 2540 2080 0 1 {name=l283 lab=uqt}
C {lab_pin.sym} 2580 2080 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2920 2080 0 0 {name=Mucn L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 2050 0 0 {name=l285 lab=upb}
C {lab_pin.sym} 2940 2110 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 2900 2080 0 1 {name=l287 lab=uqt}
C {lab_pin.sym} 2940 2080 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2340 0 0 {name=Mdap L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 420 2370 0 0 {name=l290 lab=dqn}
C {lab_pin.sym} 380 2340 0 1 {name=l291 lab=qd}
C {lab_pin.sym} 420 2340 0 0 {name=l292 lab=vdd}
T {two inverters on the true output, 2x area for delay matching} 440 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2340 0 0 {name=Mdan L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2310 0 0 {name=l293 lab=dqn}
C {lab_pin.sym} 780 2370 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 740 2340 0 1 {name=l295 lab=qd}
C {lab_pin.sym} 780 2340 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2340 0 0 {name=Mdbp L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2310 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1140 2370 0 0 {name=l298 lab=dn}
C {lab_pin.sym} 1100 2340 0 1 {name=l299 lab=dqn}
C {lab_pin.sym} 1140 2340 0 0 {name=l300 lab=vdd}
T {strong pull-up, the nmos switches cross high} 1160 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2340 0 0 {name=Mdbn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2310 0 0 {name=l301 lab=dn}
C {lab_pin.sym} 1500 2370 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 1460 2340 0 1 {name=l303 lab=dqn}
C {lab_pin.sym} 1500 2340 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2340 0 0 {name=Mdtp L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2310 0 0 {name=l305 lab=qd}
C {lab_pin.sym} 1860 2370 0 0 {name=l306 lab=dqt}
C {lab_pin.sym} 1820 2340 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1860 2340 0 0 {name=l308 lab=vdd}
T {always-on pass gate matches one inverter delay} 1880 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2340 0 0 {name=Mdtn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2310 0 0 {name=l309 lab=dqt}
C {lab_pin.sym} 2220 2370 0 0 {name=l310 lab=qd}
C {lab_pin.sym} 2180 2340 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 2220 2340 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 2340 0 0 {name=Mdcp L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 2310 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 2580 2370 0 0 {name=l314 lab=dnb}
C {lab_pin.sym} 2540 2340 0 1 {name=l315 lab=dqt}
C {lab_pin.sym} 2580 2340 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2920 2340 0 0 {name=Mdcn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 2310 0 0 {name=l317 lab=dnb}
C {lab_pin.sym} 2940 2370 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 2900 2340 0 1 {name=l319 lab=dqt}
C {lab_pin.sym} 2940 2340 0 0 {name=l320 lab=vss}
C {capa.sym} 400 2600 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 400 2570 0 0 {name=l321 lab=qu}
C {lab_pin.sym} 400 2630 0 0 {name=l322 lab=vss}
T {estimated wire load} 440 2520 0 0 0.2 0.2 {}
C {capa.sym} 760 2600 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 760 2570 0 0 {name=l323 lab=qd}
C {lab_pin.sym} 760 2630 0 0 {name=l324 lab=vss}
T {estimated wire load} 800 2520 0 0 0.2 0.2 {}
C {capa.sym} 1120 2600 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 1120 2570 0 0 {name=l325 lab=rstb}
C {lab_pin.sym} 1120 2630 0 0 {name=l326 lab=vss}
T {estimated wire load} 1160 2520 0 0 0.2 0.2 {}
C {capa.sym} 1480 2600 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 1480 2570 0 0 {name=l327 lab=up}
C {lab_pin.sym} 1480 2630 0 0 {name=l328 lab=vss}
T {estimated wire load} 1520 2520 0 0 0.2 0.2 {}
C {capa.sym} 1840 2600 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 1840 2570 0 0 {name=l329 lab=upb}
C {lab_pin.sym} 1840 2630 0 0 {name=l330 lab=vss}
T {estimated wire load} 1880 2520 0 0 0.2 0.2 {}
C {capa.sym} 2200 2600 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 2200 2570 0 0 {name=l331 lab=dn}
C {lab_pin.sym} 2200 2630 0 0 {name=l332 lab=vss}
T {estimated wire load} 2240 2520 0 0 0.2 0.2 {}
C {capa.sym} 2560 2600 0 0 {name=Cw7 value=5f m=1}
C {lab_pin.sym} 2560 2570 0 0 {name=l333 lab=dnb}
C {lab_pin.sym} 2560 2630 0 0 {name=l334 lab=vss}
T {estimated wire load} 2600 2520 0 0 0.2 0.2 {}
T {ref input stage, equal on ref and fb} 440 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2860 0 0 {name=Mri1p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2830 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 420 2890 0 0 {name=l336 lab=refn}
C {lab_pin.sym} 380 2860 0 1 {name=l337 lab=ref}
C {lab_pin.sym} 420 2860 0 0 {name=l338 lab=vdd}
T {low threshold and light load, so a slow fb edge} 800 2780 0 0 0.2 0.2 {}
T {is not delayed past its mid-rail crossing} 800 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2860 0 0 {name=Mri1n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2830 0 0 {name=l339 lab=refn}
C {lab_pin.sym} 780 2890 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 740 2860 0 1 {name=l341 lab=ref}
C {lab_pin.sym} 780 2860 0 0 {name=l342 lab=vss}
T {drives the two nand inputs of the flop} 1160 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2860 0 0 {name=Mri2p L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2830 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 1140 2890 0 0 {name=l344 lab=refi}
C {lab_pin.sym} 1100 2860 0 1 {name=l345 lab=refn}
C {lab_pin.sym} 1140 2860 0 0 {name=l346 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2860 0 0 {name=Mri2n L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2830 0 0 {name=l347 lab=refi}
C {lab_pin.sym} 1500 2890 0 0 {name=l348 lab=vss}
C {lab_pin.sym} 1460 2860 0 1 {name=l349 lab=refn}
C {lab_pin.sym} 1500 2860 0 0 {name=l350 lab=vss}
T {fb input stage, equal on ref and fb} 440 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3120 0 0 {name=Mfi1p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3090 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 420 3150 0 0 {name=l352 lab=fbn}
C {lab_pin.sym} 380 3120 0 1 {name=l353 lab=fb}
C {lab_pin.sym} 420 3120 0 0 {name=l354 lab=vdd}
T {low threshold and light load, so a slow fb edge} 800 3040 0 0 0.2 0.2 {}
T {is not delayed past its mid-rail crossing} 800 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3120 0 0 {name=Mfi1n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3090 0 0 {name=l355 lab=fbn}
C {lab_pin.sym} 780 3150 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 740 3120 0 1 {name=l357 lab=fb}
C {lab_pin.sym} 780 3120 0 0 {name=l358 lab=vss}
T {drives the two nand inputs of the flop} 1160 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3120 0 0 {name=Mfi2p L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3090 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 1140 3150 0 0 {name=l360 lab=fbi}
C {lab_pin.sym} 1100 3120 0 1 {name=l361 lab=fbn}
C {lab_pin.sym} 1140 3120 0 0 {name=l362 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3120 0 0 {name=Mfi2n L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 3090 0 0 {name=l363 lab=fbi}
C {lab_pin.sym} 1500 3150 0 0 {name=l364 lab=vss}
C {lab_pin.sym} 1460 3120 0 1 {name=l365 lab=fbn}
C {lab_pin.sym} 1500 3120 0 0 {name=l366 lab=vss}
T {reset delay, two inverters after the reset nand} 440 3300 0 0 0.2 0.2 {}
T {keep the shortest up pulse near 180 ps at ff_cold} 440 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3380 0 0 {name=Mdl1p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3350 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 420 3410 0 0 {name=l368 lab=rstd}
C {lab_pin.sym} 380 3380 0 1 {name=l369 lab=rstn}
C {lab_pin.sym} 420 3380 0 0 {name=l370 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 3380 0 0 {name=Mdl1n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3350 0 0 {name=l371 lab=rstd}
C {lab_pin.sym} 780 3410 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 740 3380 0 1 {name=l373 lab=rstn}
C {lab_pin.sym} 780 3380 0 0 {name=l374 lab=vss}
T {drives the clear inputs of both flops} 1160 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3380 0 0 {name=Mdl2p L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3350 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 1140 3410 0 0 {name=l376 lab=rstb}
C {lab_pin.sym} 1100 3380 0 1 {name=l377 lab=rstd}
C {lab_pin.sym} 1140 3380 0 0 {name=l378 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3380 0 0 {name=Mdl2n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 3350 0 0 {name=l379 lab=rstb}
C {lab_pin.sym} 1500 3410 0 0 {name=l380 lab=vss}
C {lab_pin.sym} 1460 3380 0 1 {name=l381 lab=rstd}
C {lab_pin.sym} 1500 3380 0 0 {name=l382 lab=vss}
