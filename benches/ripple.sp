vctrl ripple of the pfd, pump and filter at zero skew, vctrl loaded by the oscillator's varactors, fb from the counters' output stage

.param vhold={vhold} skew=0 lead={lead} fref=156.25e6 first={first}
.param b4={b4} b3={b3} b2={b2} b1={b1} b0={b0}

vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}
vddpfd vddpfd 0 {vdd}
vddcp vddcp 0 {vdd}
ven bias_en 0 {vdd}
xbias vdd 0 bias_en itail ishift ibuf ipre iref ipk vmid vvar bias

* consumer diodes on the unused bias outputs
xltail itail itail vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1
xlshift ishift ishift 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1
xlpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1
xlpk ipk ipk 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
rvvar vvar 0 1meg

* reference with real edges through 50 ohm
vref refsource 0 pulse(0 {vdd} {first} 40p 40p {0.5/fref-40p} {1/fref})
rref refsource ref 50
xrefbuf ref refb_out vddbuf 0 refbuf

* estimated counters clock input on refb_out
xclkp clkload refb_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1
xclkn clkload refb_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1

* fb from an inverter sized as the counters' output driver, its input driven as a TSPC stage drives it
* (120 ps edges through 1 kohm); lead aligns the fb and refb_out edges at zero skew
vfb fbsource 0 pulse({vdd} 0 {first+skew-lead} 120p 120p {0.5/fref-120p} {1/fref})
rfb fbsource fbdrive 1k
xfbp fb fbdrive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
xfbn fb fbdrive 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1

* estimated controller input and wire on fb
xcfp fbcount fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xcfn fbcount fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
cwfb fb 0 10f

* pump enabled at the code under test, no preset
vicp4 icp4 0 {b4*vdd}
vicp3 icp3 0 {b3*vdd}
vicp2 icp2 0 {b2*vdd}
vicp1 icp1 0 {b1*vdd}
vicp0 icp0 0 {b0*vdd}
vcpen cp_en 0 {vdd}
vpreset preset 0 0
xpfd refb_out fb up upb dn dnb vddpfd 0 pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en preset vmid iref vcp vddcp 0 cp
xlf vcp vctrl 0 lf

* varactors of vco_core as kit devices of their size, wells biased from vvar through their resistors and returned
* to the tank, an ac ground at the reference harmonics, through their coupling capacitors
xvarp varp vctrl varp varp sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 mult=53
xvarn varn vctrl varn varn sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 mult=53
xrvarp vvar varp 0 sky130_fd_pr__res_high_po W=0.35 L=4 mult=1
xrvarn vvar varn 0 sky130_fd_pr__res_high_po W=0.35 L=4 mult=1
xcvarp varp 0 sky130_fd_pr__cap_mim_m3_1 W=37 L=37 MF=1
xcvarn varn 0 sky130_fd_pr__cap_mim_m3_1 W=37 L=37 MF=1

* the pfd starts reset and the filter starts settled at vctrl
.ic v(vcp)={vhold} v(vctrl)={vhold} v(xlf.r1c)={vhold} v(xpfd.qu)=0 v(xpfd.qd)=0

.options method=trap
.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
set wr_singlescale
set wr_vecnames
save v(vctrl) v(refb_out) v(fb)
tran {tstep} {tstop} 0 {tmax}
wrdata ripple.dat v(vctrl) v(refb_out) v(fb)
.endc
