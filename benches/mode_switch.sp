armswing-synth oscillator with an estimated counter load, stepped through bands, modes and vctrl, for the model

vdd vdd 0 {vdd}

* every bias from the bias block
xbias vdd 0 bias_en itail ishift ibuf ipre iref ipk vmid vvar bias
* pump reference into the input diode of its consumer
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

xvco tank_p tank_n lo_p lo_n vctrl vvar band2 band1 band0 mode vco_en itail ishift ibuf vdd 0 vco
cload lo_p lo_n 100f
xpre tank_p tank_n mc pout ipre vdd 0 prescaler
* counter input
cpout pout 0 60f
xpk tank_p tank_n ipk vmid amp_sel pk_clr amp_ok vdd 0 peakdet
* synchroniser input
camp amp_ok 0 3f

* vctrl through the loop filter, as the filter's capacitors hold it between pump pulses
vctrl vcp 0 dc {vctrl}
xlf vcp vctrl 0 lf

* controls through a real source impedance, stepped by the run
vband2 band2source 0 dc {band2}
rband2 band2source band2 1k
vband1 band1source 0 dc {band1}
rband1 band1source band1 1k
vband0 band0source 0 dc {band0}
rband0 band0source band0 1k
vmode modesource 0 dc 0
rmode modesource mode 1k
ven ensource 0 {vdd}
ren ensource vco_en 1k
vbiasen biasensource 0 {vdd}
rbiasen biasensource bias_en 1k
vmc mcsource 0 0
rmc mcsource mc 1k
vampsel ampselsource 0 {ampsel}
rampsel ampselsource amp_sel 1k
vpkclr pkclrsource 0 0
rpkclr pkclrsource pk_clr 1k

* the noiseless tank is started by a short charge into one side
ikick 0 tank_p pulse(0 0.5m 100p 20p 20p 200p 1)

.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
option method=trap
set wr_singlescale
set wr_vecnames
{runs}
.endc
