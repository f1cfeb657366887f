armswing-synth threshold of a kit device of the nmos pair's size, biased at the pair's measured terminal voltages

* the pair's own devices are not named, so the bench holds on an extracted core
xprobe probe_d probe_g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=36 nf=6 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vprobed probe_d 0 {drain}
vprobeg probe_g 0 {gate}

.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
op
let vt_pair = @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
print vt_pair
.endc
