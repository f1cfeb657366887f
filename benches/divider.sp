armswing-synth divider, differential sine through a real source impedance into the tank
.param fin = 5e9
.param ain = 0.4
.param tswitch = 1
.param vcm = {vdd/2}

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
xbias vdd 0 bias_en itail ishift ibuf ipre iref ipk vmid vvar bias
* pump reference consumer
xlref iref iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

* tank-like load: the oscillator in band 7 with its tail off, its buffer and the peak detector
xvco tank_p tank_n lo_p lo_n vctrl vvar band2 band1 band0 mode vco_en itail ishift ibuf vdd 0 vco
cload lo_p lo_n 100f
vvctrl vctrl 0 {vdd}
vband2 band2 0 {vdd}
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
vmode mode 0 {vdd}
vvcoen vco_en 0 0
xpeak tank_p tank_n ipk vmid amp_sel pk_clr amp_ok vdd 0 peakdet
vampsel amp_sel 0 0
vpkclr pk_clr 0 0
* estimated synchroniser input
camp amp_ok 0 3f

* differential source, 25 ohm a side
vsp sp 0 dc {vcm} ac 0.5 sin({vcm} {ain/2} {fin} 0 0 0)
vsn sn 0 dc {vcm} ac 0.5 180 sin({vcm} {-ain/2} {fin} 0 0 0)
rsp sp tank_p 25
rsn sn tank_n 25

* reference buffer output stand-in with real edges
vref refsource 0 pulse(0 {vdd} 1n 60p 60p 3.14n 6.4n)
rref refsource refb_out 100
* n_sel 1 (N 32) until tswitch, then 0 (N 31)
vnsel nselsource 0 pwl(0 {{before}*vdd} {tswitch} {{before}*vdd} {tswitch+100p} {{after}*vdd})
rnsel nselsource n_sel 1k

* zero-volt sources meter each cell's supply
vmpre vdd vddpre 0
vmcount vdd vddcount 0
xpre tank_p tank_n mc pout ipre vddpre 0 prescaler
xcount pout refb_out n_sel fb mc clk vddcount 0 counters
* the pfd as the fb load
xpfdload refb_out fb up upb dn dnb vdd 0 pfd
* estimated controller clock input
cclk clk 0 5f
{start}

* transient only, so klu is safe here (it breaks .noise)
.options method=trap klu
.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n) v(fb) v(pout) v(mc) v(xpre.q2p) v(xpre.q2n) i(vmpre) i(vmcount)

* the source starts at the wanted swing and is trimmed by two short runs, so that every step sees the same tank
* amplitude; an ac run for its gain would need an operating point without the held counters' clock
* the sources are altered in place, since a reset reloads the whole deck
let first = {before} * {supply}
let second = {after} * {supply}
set first = "$&first"
set second = "$&second"
foreach frequency {frequencies}
  let switch = {settle} * 32 / $frequency
  let turn = $&switch + 100p
  let stop = 2 * {settle} * 32 / $frequency
  let step = 1 / ({points} * $frequency)
  set switch = "$&switch"
  set turn = "$&turn"
  set stop = "$&stop"
  set step = "$&step"
  set source = {amplitude}
  destroy all
  repeat 2
    let half = $source / 2
    set half = "$&half"
    alter @vsp[sin] = [ {middle} $half $frequency 0 0 0 ]
    alter @vsn[sin] = [ {middle} -$half $frequency 0 0 0 ]
    tran $step 3n 0 $step
    let tank = v(tank_p) - v(tank_n)
    meas tran high max tank from=2n to=3n
    meas tran low min tank from=2n to=3n
    let source = $source * 2 * {amplitude} / (high - low)
    set source = "$&source"
    destroy all
  end
  let half = $source / 2
  set half = "$&half"
  alter @vsp[sin] = [ {middle} $half $frequency 0 0 0 ]
  alter @vsn[sin] = [ {middle} -$half $frequency 0 0 0 ]
  alter @vnsel[pwl] = [ 0 $first $switch $first $turn $second ]
  tran $step $stop 0 $step
  meas tran prescaler avg i(vmpre) from=1n to=$stop
  meas tran counters avg i(vmcount) from=1n to=$stop
  echo "run_$frequency source $source prescaler $&prescaler counters $&counters"
  wrdata {prefix}_$frequency v(tank_p) v(tank_n) v(fb) v(pout) v(mc) v(xpre.q2p) v(xpre.q2n)
  destroy all
end
.endc
