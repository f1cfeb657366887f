armswing-synth oscillator core with the coil alone, coupled-mode triode check

vdd vdd 0 {vdd}

xcore tank_p tank_n vctrl vvar band2 band1 band0 mode vco_en itail ishift vdd 0 vco_core
xcoil tank_p tank_n 0 coil

* bias currents as the bias block delivers them
iitail itail 0 400u
iishift vdd ishift 10u
* vvar from a follower of the bias block's own replica units, gate at vmid
vvmid vmidnode 0 {vdd/2}
ivar vdd vvar 70u
xrep repd vmidnode vvar vvar sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 mult=7
xrepd repd repd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 mult=7

* vctrl through the loop filter's last section (R3, C3)
vctrl vctrlsource 0 {vdd/2}
xr3 vctrl vctrlsource 0 sky130_fd_pr__res_high_po_1p41 L=16.15 mult=1
xc3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1

* controller outputs through a real source impedance
vband2 band2source 0 0
rband2 band2source band2 1k
vband1 band1source 0 0
rband1 band1source band1 1k
vband0 band0source 0 0
rband0 band0source band0 1k
vmode modesource 0 {vdd}
rmode modesource mode 1k
ven ensource 0 {vdd}
ren ensource vco_en 1k

ikick 0 tank_p pulse(0 0.5m 100p 20p 20p 200p 1)

.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
option method=trap
set wr_singlescale
set wr_vecnames
{sweep}
.endc
