armswing-synth varactor gate load on vctrl, at the oscillator's operating point

* the oscillator with its bias, buffer load and loop filter; the prescaler, counters and peak detector are left
* out, because they load only the tank and the divider latches leave newton no single operating point to find

vdd vdd 0 {vdd}

xbias vdd 0 vdd itail ishift ibuf ipre iref ipk vmid vvar bias
* newton starts the reference amplifier's output near its working point (0.64 to 0.71 V at the three corners),
* which at tt spares the gmin stepping
.nodeset v(xbias.og)=0.65
* pump reference into the input diode of its consumer; the prescaler and peak detector references are left open
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

xvco tank_p tank_n lo_p lo_n vctrl vvar band2 band1 band0 mode vdd itail ishift ibuf vdd 0 vco
cload lo_p lo_n 100f

* vctrl through the loop filter, driven at the pump node, with an ammeter into the varactor gates
vctrl vcp 0 dc 0.9 ac 1
xlf vcp vctrlfilter 0 lf
vgate vctrlfilter vctrl 0

vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vmode mode 0 {vdd}

.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
{sweep}
.endc
