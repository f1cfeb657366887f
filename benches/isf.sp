armswing-synth oscillator phase sensitivity, charge kicks into a settled tank

vdd vdd 0 {vdd}
* the core has its own supply so that its power can be read alone
vddcore vddcore 0 {vdd}

xbias vdd 0 bias_en itail ishift ibuf ipre iref ipk vmid vvar bias
* pump reference into the input diode of its consumer
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

xcore tank_p tank_n vctrl vvar band2 band1 band0 mode vco_en itail ishift vddcore 0 vco_core
xcoil tank_p tank_n 0 coil
xbuf tank_p tank_n lo_p lo_n ibuf vdd 0 cml_buf
cload lo_p lo_n 100f
xpre tank_p tank_n mc pout ipre vdd 0 prescaler
* estimated counter input
cpout pout 0 60f
xpk tank_p tank_n ipk vmid amp_sel pk_clr amp_ok vdd 0 peakdet
* estimated synchroniser input
camp amp_ok 0 3f

* vctrl through the loop filter from the pump node
vcp vcp 0 {vctrl}
xlf vcp vctrl 0 lf

* control inputs through a real source impedance
vband2 band2source 0 {band2}
rband2 band2source band2 1k
vband1 band1source 0 {band1}
rband1 band1source band1 1k
vband0 band0source 0 {band0}
rband0 band0source band0 1k
vmode modesource 0 {mode}
rmode modesource mode 1k
ven ensource 0 {vdd}
ren ensource vco_en 1k
vbiasen biasensource 0 {vdd}
rbiasen biasensource bias_en 1k
vmc mcsource 0 0
rmc mcsource mc 1k
vampsel ampselsource 0 0
rampsel ampselsource amp_sel 1k
vpkclr pkclrsource 0 0
rpkclr pkclrsource pk_clr 1k

* start-up charge, then the kicks of the measurement
ikick 0 tank_p pwl({kicks})
* extra tail current for the pushing runs
ipush 0 xcore.psrc dc 0
{fixtures}

* klu for the transients, sparse for .noise, which klu gets wrong
.options {solver}

.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
option method=trap
set wr_singlescale
set wr_vecnames
{runs}
.endc
