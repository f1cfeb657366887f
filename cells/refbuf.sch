v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=ref}
C {opin.sym} 1100 0 0 0 {name=p2 lab=refb_out}
C {iopin.sym} 40 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} 40 200 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=M1p L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4x area of the first cut, delay mismatch halves} 360 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M1n L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=M2p L=0.15 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4x area of the first cut for delay matching} 860 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=M2n L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 450 100 0 0 {name=Cw1 value=1f m=1}
T {estimated wire load} 470 60 0 0 0.2 0.2 {}
C {capa.sym} 950 100 0 0 {name=Cw2 value=5f m=1}
T {estimated wire load} 970 60 0 0 0.2 0.2 {}
N 40 -200 220 -200 {}
N 220 -200 340 -200 {}
N 340 -200 720 -200 {}
N 720 -200 840 -200 {}
N 40 200 220 200 {}
N 220 200 340 200 {}
N 340 200 450 200 {}
N 450 200 720 200 {}
N 720 200 840 200 {}
N 840 200 950 200 {}
N 40 0 160 0 {}
N 180 -80 160 -80 {}
N 160 -80 160 0 {}
N 160 0 160 80 {}
N 160 80 180 80 {}
N 220 -110 220 -200 {}
N 220 110 220 200 {}
N 220 -50 220 0 {}
N 220 0 220 50 {}
N 220 -80 340 -80 {}
N 340 -80 340 -200 {}
N 220 80 340 80 {}
N 340 80 340 200 {}
N 220 0 450 0 {}
N 450 0 660 0 {}
N 450 0 450 70 {}
N 450 130 450 200 {}
N 680 -80 660 -80 {}
N 660 -80 660 0 {}
N 660 0 660 80 {}
N 660 80 680 80 {}
N 720 -110 720 -200 {}
N 720 110 720 200 {}
N 720 -50 720 0 {}
N 720 0 720 50 {}
N 720 -80 840 -80 {}
N 840 -80 840 -200 {}
N 720 80 840 80 {}
N 840 80 840 200 {}
N 720 0 950 0 {}
N 950 0 1100 0 {}
N 950 0 950 70 {}
N 950 130 950 200 {}
T {refbuf: reference clock buffer, two inverters} 40 -320 0 0 0.5 0.5 {}
C {lab_wire.sym} 450 0 0 0 {name=w1 sig_type=std_logic lab=mid}
