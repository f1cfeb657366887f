armswing-synth divider fed by the oscillator at its band 7 top, vctrl at vdd

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
xbias vdd 0 bias_en itail ishift ibuf ipre iref ipk vmid vvar bias
* pump reference consumer
xlref iref iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

xvco tank_p tank_n lo_p lo_n vctrl vvar band2 band1 band0 mode vco_en itail ishift ibuf vdd 0 vco
cload lo_p lo_n 100f
vvctrl vctrl 0 {vdd}
vband2 band2 0 {vdd}
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
vmode mode 0 {vdd}
vvcoen vco_en 0 {vdd}
xpeak tank_p tank_n ipk vmid amp_sel pk_clr amp_ok vdd 0 peakdet
vampsel amp_sel 0 0
vpkclr pk_clr 0 0
* estimated synchroniser input
camp amp_ok 0 3f
* the noiseless tank is started by a short charge into one side
ikick 0 tank_p pulse(0 0.5m 100p 20p 20p 200p 1)

* reference buffer output stand-in with real edges
vref refsource 0 pulse(0 {vdd} 1n 60p 60p 3.14n 6.4n)
rref refsource refb_out 100
* n_sel 1 (N 32) until the switch, then 0 (N 31)
vnsel nselsource 0 pwl(0 {vdd} {switch} {vdd} {{switch}+100p} 0)
rnsel nselsource n_sel 1k

* zero-volt sources meter each cell's supply
vmpre vdd vddpre 0
vmcount vdd vddcount 0
xpre tank_p tank_n mc pout ipre vddpre 0 prescaler
xcount pout refb_out n_sel fb mc clk vddcount 0 counters
* the operating point holds the counters' clock low: the prescaler and counter latches in one loop leave newton no
* single solution, and at ff_cold its gmin and source stepping both failed; the transient releases it at once
.ic v(pout)=0
* the pfd as the fb load
xpfdload refb_out fb up upb dn dnb vdd 0 pfd
* estimated controller clock input
cclk clk 0 5f

* transient only, so klu is safe here (it breaks .noise)
.options method=trap klu
.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n) v(fb) v(pout) v(mc) v(xpre.q2p) v(xpre.q2n) i(vmpre) i(vmcount)
* the mode is altered in place, because a reset reloads the whole deck
foreach mode {modes}
  let level = $mode * {supply}
  alter vmode dc = $&level
  tran {step} {stop} 0 {step}
  meas tran prescaler avg i(vmpre) from={start} to={stop}
  meas tran counters avg i(vmcount) from={start} to={stop}
  echo "mode_$mode prescaler $&prescaler counters $&counters"
  wrdata {prefix}_$mode v(tank_p) v(tank_n) v(fb) v(pout) v(mc) v(xpre.q2p) v(xpre.q2n)
  destroy all
end
.endc
