static phase error of the pfd, pump and filter, vctrl held through the filter, fb from the counters' output stage

.param vhold={middle} skew=0 lead={lead} fref=156.25e6 first={first}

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
* (120 ps edges through 1 kohm); lead aligns the fb and refb_out edges at zero skew, and the wave may move
* each cycle's edge by a skew of its own
vfb fbsource 0 pwl({fbwave})
rfb fbsource fbdrive 1k
xfbp fb fbdrive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
xfbn fb fbdrive 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1

* estimated controller input and wire on fb
xcfp fbcount fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xcfn fbcount fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
cwfb fb 0 10f

* pump at code 13, enabled, no preset
vicp4 icp4 0 0
vicp3 icp3 0 {vdd}
vicp2 icp2 0 {vdd}
vicp1 icp1 0 0
vicp0 icp0 0 {vdd}
vcpen cp_en 0 {vdd}
vpreset preset 0 0
xpfd refb_out fb up upb dn dnb vddpfd 0 pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en preset vmid iref vcpout vddcp 0 cp

* the pump current is read between pump and filter, and vctrl is held behind R3
vsense vcpout vcp 0
xlf vcp vctrl 0 lf
vctrl vctrl 0 {vhold}

* the pfd starts reset and C1 starts at vctrl, because the operating point may latch up or dn
.ic v(vcp)={vhold} v(xpfd.qu)=0 v(xpfd.qd)=0

* trtol 0.3 (from 7) places the time steps on the pump pulses, where the charge is made, so a step limit of
* 40 ps (skew sweep) or 80 ps reads the charge as closely as 5 ps does with the default
.options method=trap trtol=0.3
.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
set wr_singlescale
set wr_vecnames
save i(vsense) i(vddbuf) i(vddpfd) i(vddcp) v(refb_out) v(fb) v(up) v(dn) v(upb) v(dnb)

* each point of the vctrl range, the pump code set after the reset that would restore it
foreach point {points}
  alterparam vhold = $point
  alterparam skew = 0
  reset
{code}
  tran {tstep} {tstop} 0 {tmax}
  wrdata {name}_{$point}.dat i(vsense) i(vddbuf) i(vddpfd) i(vddcp) v(refb_out) v(fb) v(up) v(dn) v(upb) v(dnb)
  destroy all
end

* fb late by a known skew at vmid gives the pump current
if {skewed}
  alterparam vhold = {middle}
  alterparam skew = {skew}
  reset
  tran {tstep} {tstop} 0 {tmax}
  wrdata spe_skew.dat i(vsense) v(refb_out) v(fb)
end
.endc
