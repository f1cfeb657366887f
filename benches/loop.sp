armswing-synth whole transistor loop, ten pump-off reference cycles and then ten pump-on cycles from a preset phase error
.param fref={fref} tref={tref} vlock={vlock} tstop={tstop}

vdd vdd 0 {vdd}
vss vss 0 0

* reference with real edges through a real source impedance, started after the counters have left their power-up
* state; the control block moves it onto the fb edges once the oscillator has settled
vref refsource 0 pulse(0 {vdd} {tref} 40p 40p {0.5/fref-40p} {1/fref})
rref refsource ref 50

xpll ref lo_p lo_n vctrl fb clk amp_ok band2 band1 band0 mode vco_en n_sel icp4 icp3 icp2 icp1 icp0 cp_en preset
+ bias_en amp_sel pk_clr vdd vss pll
cload lo_p lo_n 100f
* estimated controller clock input
cclk clk 0 5f
* estimated synchroniser input
camp amp_ok 0 3f

* control inputs as the controller holds them in lock, each through the output resistance of a controller cell
vband2 band2source 0 {{band2}*vdd}
rband2 band2source band2 1k
vband1 band1source 0 {{band1}*vdd}
rband1 band1source band1 1k
vband0 band0source 0 {{band0}*vdd}
rband0 band0source band0 1k
vmode modesource 0 {vdd}
rmode modesource mode 1k
vvcoen vcoensource 0 {vdd}
rvcoen vcoensource vco_en 1k
vnsel nselsource 0 {vdd}
rnsel nselsource n_sel 1k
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
vpreset presetsource 0 0
rpreset presetsource preset 1k
vbiasen biasensource 0 {vdd}
rbiasen biasensource bias_en 1k
vampsel ampselsource 0 {vdd}
rampsel ampselsource amp_sel 1k
vpkclr pkclrsource 0 0
rpkclr pkclrsource pk_clr 1k

* the pump stays three-stated until the control block sets its enable
vcpen cpensource 0 0
rcpen cpensource cp_en 1k

* the noiseless tank is started by a short charge into one side
ikick 0 xpll.tank_p pulse(0 0.5m 100p 20p 20p 200p 1)

.ic v(xpll.vcp)={vlock}
* the operating point holds the counters' clock low: the prescaler and counter latches in one loop leave newton no
* single solution; the transient releases it at once
.ic v(xpll.pout)=0

* transient only, so the faster KLU solver is safe here (it breaks .noise)
.options klu

.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
option method=trap
save v(xpll.tank_p) v(xpll.tank_n) v(fb) v(xpll.refb_out) v(vctrl) i(vdd) v(xpll.xprescaler.q2p) v(xpll.xprescaler.q2n)
stop when time > {tcapture}
tran {step} {tstop} {tsave} {longest}

* the reference is moved to lead the last fb edge by the preset, and the pump is enabled half a period before the
* first pump-on edge; the stop condition stays true, so it is deleted before the run resumes
meas tran tfb when v(fb)={level} rise=last
meas tran tbuffered when v(xpll.refb_out)={level} rise=last
let period = 1 / {fref}
let shift = tfb - {preset} - tbuffered
let moved = {tref} + shift - floor(shift / period) * period
let enable = tfb - {preset} + {on_cycles} * period - period / 2
let enabled = enable + 100p
print moved enable
alter @vref[pulse] = [ 0 {high} $&moved 40p 40p {width} $&period ]
alter @vcpen[pwl] = [ 0 0 $&enable 0 $&enabled {high} ]
delete all

* a run that may be made again stops half a period after the fb edge of the last pump-off edge, between it and the
* next reference edge, and ends there if its phase has drifted by more than the cut since the reference was placed
if {judge}
  let judged = tfb + {judged} * period
  stop when time > $&judged
  resume
  meas tran tfbend when v(fb)={level} rise=last
  meas tran trefend when v(xpll.refb_out)={level} rise=last
  let drifted = tfbend - trefend - {preset}
  print drifted
  if abs(drifted) > {cut}
    echo cut = 1
  else
    delete all
    resume
  end
else
  resume
end
set wr_singlescale
set wr_vecnames
wrdata {data} v(xpll.tank_p) v(xpll.tank_n) v(fb) v(xpll.refb_out) v(vctrl) i(vdd) v(xpll.xprescaler.q2p) v(xpll.xprescaler.q2n)
.endc
