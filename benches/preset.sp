preset of vcp to vmid with the loop filter, bias, pump and peak detector at transistor level

.param vstart=0 bias_start=0 enable_at={enable_at} preset_start={vdd} preset_at={preset_at} hold={vdd} edge=100p

vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}
vddpk vddpk 0 {vdd}
ven bias_en 0 pwl(0 {bias_start} {enable_at} {bias_start} {enable_at + edge} {vdd})
vpreset preset 0 pwl(0 {preset_start} {preset_at} {preset_start} {preset_at + edge} {vdd})
xbias vdd 0 bias_en itail ishift ibuf ipre irefout ipkout vmid vvar bias

* consumer diodes on the bias outputs that no block here takes
xltail itail itail vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=1
xlshift ishift ishift 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
xlpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
rvvar vvar 0 1meg

* pump three-stated at the trimmed code, as the controller holds it through the search
vmref irefout iref 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp4 icp4 0 0
vicp3 icp3 0 {vdd}
vicp2 icp2 0 {vdd}
vicp1 icp1 0 0
vicp0 icp0 0 {vdd}
vcpen cp_en 0 0
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en preset vmid iref vcp vddcp 0 cp
xlf vcp vctrl 0 lf

* vcp and C1 held at the start voltage through the operating point, released before preset rises, and a load on
* vcp for the preset path's resistance
vhold hold 0 {vstart}
vrelease release 0 pwl(0 {hold} 5n {hold} 6n 0)
shold vcp hold release 0 holdswitch
iload vcp 0 0
.model holdswitch sw vt={vdd/2} vh=0 ron=1 roff=1e13

* peak detector idle, tank at its common mode
vmpk ipkout ipk 0
vtank tank 0 0.9
xdet tank tank ipk vmid 0 clear amp_ok vddpk 0 peakdet
vclear clear 0 {vdd}

.options method=trap
.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
set wr_singlescale
set wr_vecnames
save v(vmid) v(vvar) i(vmref) i(vmpk) v(vcp) v(xlf.r1c) v(vctrl)

* preset path's resistance, bias settled, preset high and vcp loaded both ways
alterparam bias_start = {supply}
alterparam hold = 0
reset
dc iload -{load} {load} {load}
let preset_ohm = (v(vcp)[0] - v(vcp)[2]) / (2 * {load})
print preset_ohm
destroy all
alterparam hold = {supply}

* recalibration from each end of the vctrl range, bias settled and preset rising
alterparam preset_start = 0
alterparam vstart = {low}
reset
tran 1n {recal_stop} 0 {step}
wrdata preset_low.txt v(vmid) v(vvar) i(vmref) i(vmpk) v(vcp) v(xlf.r1c) v(vctrl)
destroy all

alterparam vstart = {high}
reset
tran 1n {recal_stop} 0 {step}
wrdata preset_high.txt v(vmid) v(vvar) i(vmref) i(vmpk) v(vcp) v(xlf.r1c) v(vctrl)
destroy all

* cold start, C1 empty and preset high from reset
alterparam bias_start = 0
alterparam preset_start = {supply}
alterparam vstart = 0
reset
tran 1n {cold_stop} 0 {step}
wrdata preset_cold.txt v(vmid) v(vvar) i(vmref) i(vmpk) v(vcp) v(xlf.r1c) v(vctrl)
.endc
