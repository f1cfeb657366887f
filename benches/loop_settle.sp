armswing-synth loop settling run, behavioural oscillator and divider around the transistor pfd, pump and filter
.param fref=156.25e6 ndiv={ndiv} tdiv={tdiv} tref={tref} vlock={vlock} lag={lag} cgate={cgate} tstop={tstop}

vdd vdd 0 {vdd}
vss vss 0 0

* reference with real edges through a real source impedance
vref refsource 0 pulse(0 {vdd} {tref} 40p 40p {0.5/fref-40p} {1/fref})
rref refsource ref 50

xrefbuf ref refb_out vdd vss refbuf
xpfd refb_out fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en preset vmid iref vcp vdd vss cp
xlf vcp vctrl vss lf
xbias vdd vss bias_en itail ishift ibuf ipre iref ipk vmid vvar bias

* control inputs through the output resistance of a controller cell
vicp4 icp4source 0 {{icp4}*vdd}
ricp4 icp4source icp4 1k
vicp3 icp3source 0 {{icp3}*vdd}
ricp3 icp3source icp3 1k
vicp2 icp2source 0 {{icp2}*vdd}
ricp2 icp2source icp2 1k
vicp1 icp1source 0 {{icp1}*vdd}
ricp1 icp1source icp1 1k
vicp0 icp0source 0 {{icp0}*vdd}
ricp0 icp0source icp0 1k
vcpen cpensource 0 {vdd}
rcpen cpensource cp_en 1k
vpreset presetsource 0 0
rpreset presetsource preset 1k
vbiasen biasensource 0 {vdd}
rbiasen biasensource bias_en 1k

* behavioural oscillator and divider fitted at this corner: gate load of the varactors, tuning table in GHz,
* divider phase excess y in ns, and fb with real edges through the counters' output resistance
cgate vctrl 0 {cgate}
bfrequency fvco 0 v = pwl(v(vctrl), {table})
bexcess 0 excess i = v(fvco)*1e9/(ndiv*fref) - 1
cexcess excess 0 1n
bdivider fbsource 0 v = {vdd}/(1 + exp(-100*sin(2*3.141592653589793*fref*(time - tdiv + v(excess)*1e-9))))
rdivider fbsource fb 300

.ic v(vcp)={vlock} v(excess)={-lag*1e9}

* transient only, so the faster KLU solver is safe here (it breaks .noise)
.options klu

.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
option method=trap reltol=1e-4
save v(fb) v(refb_out) v(vctrl) v(excess)
tran 5p {tstop} 0 200p
set wr_singlescale
set wr_vecnames
wrdata {data} v(fb) v(refb_out) v(vctrl) v(excess)
.endc
