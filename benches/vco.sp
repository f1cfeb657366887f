armswing-synth oscillator with its real loads, tuning, start-up and amplitude

vdd vdd 0 {vdd}

* every bias from the bias block
xbias vdd 0 bias_en itail ishift ibuf ipre iref ipk vmid vvar bias
* pump reference into the input diode of its consumer
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

xvco tank_p tank_n lo_p lo_n vctrl vvar band2 band1 band0 mode vco_en itail ishift ibuf vdd 0 vco
cload lo_p lo_n 100f
xpre tank_p tank_n mc pout ipre vdd 0 prescaler
* the counters stand as their input capacitance on pout, from an AC run over the pout levels, and mc is held low as
* they hold it at N = 32; they made the transient 1.7 times slower and moved no band by more than 0.03 MHz
ccnt pout 0 68f
vmc mc 0 0
* the operating point holds the prescaler output low, because its latches leave newton no single solution
.ic v(pout)=0
xpk tank_p tank_n ipk vmid amp_sel pk_clr amp_ok vdd 0 peakdet
* synchroniser input
camp amp_ok 0 3f
* probe only: amp_ok as the controller reads it, zero while pk_clr clears the detector
bstart startflag 0 v = v(amp_ok) * (1 - v(pk_clr) / {vdd})

* vctrl through the loop filter, driven at the pump node, with an ammeter into the varactor gates
vctrl vcp 0 dc 0.9 ac 1
xlf vcp vctrlfilter 0 lf
vgate vctrlfilter vctrl 0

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
vbiasen biasensource 0 {vdd}
rbiasen biasensource bias_en 1k
vampsel ampselsource 0 0
rampsel ampselsource amp_sel 1k
vpkclr pkclrsource 0 0
rpkclr pkclrsource pk_clr 1k

* the noiseless tank is started by a short charge into one side, or by a small offset current
ikick 0 tank_p pulse(0 0.5m 100p 20p 20p 200p 1)
ioffset 0 tank_p dc 0

* transient only, so the faster KLU solver is safe here (it breaks .noise)
.options klu

.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
option method=trap
set wr_singlescale
set wr_vecnames
{sweep}
.endc
