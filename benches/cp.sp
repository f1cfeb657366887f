charge pump currents and noise against vcp, its recovery from three-state and its charge in one-sided pulses, pump fed by the bias block and the pfd's output stages

.param b4=0 b3=1 b2=1 b1=0 b0=1 pumpup=0 pumpdn=0
.param period={period} first={first} skew={skew} edge={edge} overlap={overlap}

vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}
ven bias_en 0 {vdd}
xbias vdd 0 bias_en itail ishift ibuf ipre iref ipk vmid vvar bias

* consumer diodes on the unused bias outputs
xltail itail itail vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1
xlshift ishift ishift 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1
xlpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1
xlpk ipk ipk 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
rvvar vvar 0 1meg

* pfd output stages, their inputs static in the sweeps and pulsed in the transients, as the pfd gives them in the
* enable run and one side at a time in the pulse run
vupin upsource 0 dc {(1-pumpup)*vdd} {upwave}
vupbin upbsource 0 dc {pumpup*vdd} {upbwave}
vdnin dnsource 0 dc {(1-pumpdn)*vdd} {dnwave}
vdnbin dnbsource 0 dc {pumpdn*vdd} {dnbwave}
rupin upsource upin 500
rupbin upbsource upbin 500
rdnin dnsource dnin 500
rdnbin dnbsource dnbin 500
xupp up upin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
xupn up upin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
xupbp upb upbin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
xupbn upb upbin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
xdnp dn dnin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1
xdnn dn dnin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xdnbp dnb dnbin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1
xdnbn dnb dnbin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
cwup up 0 5f
cwupb upb 0 5f
cwdn dn 0 5f
cwdnb dnb 0 5f

vicp4 icp4 0 {b4*vdd}
vicp3 icp3 0 {b3*vdd}
vicp2 icp2 0 {b2*vdd}
vicp1 icp1 0 {b1*vdd}
vicp0 icp0 0 {b0*vdd}
vcpen cp_en 0 dc {vdd} pulse(0 {vdd} {enable} {edge} {edge} 1 2)
vpreset preset 0 0

* vcp forced by the bench, which also reads the pump current
vcp vcp 0 dc {middle} ac 1
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en preset vmid iref vcp vddcp 0 cp

* output current as a voltage for .noise, one volt an ampere
hnoise inoise 0 vcp 1

* sparse, because KLU breaks .noise
.options method=trap sparse
.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
* the cp bench's own runs go straight to gmin stepping by factors of 2, because under ngbehavior=hsa every dc point
* starts afresh and plain newton fails at every point of this bench
{stepping}
set wr_singlescale
set wr_vecnames

* supply current with both switches off, then each code's sweeps, which alter the sources to skip a reset
if {sweeps}
  op
  wrdata idle.dat i(vddcp) v(vmid) v(iref)
  destroy all

  foreach code {codes}
    let bit = floor($code / 16)
    let level = bit * {supply}
    alter vicp4 dc = $&level
    let bit = floor($code / 8) - 2 * floor($code / 16)
    let level = bit * {supply}
    alter vicp3 dc = $&level
    let bit = floor($code / 4) - 2 * floor($code / 8)
    let level = bit * {supply}
    alter vicp2 dc = $&level
    let bit = floor($code / 2) - 2 * floor($code / 4)
    let level = bit * {supply}
    alter vicp1 dc = $&level
    let bit = $code - 2 * floor($code / 2)
    let level = bit * {supply}
    alter vicp0 dc = $&level

    alter vupin dc = 0
    alter vupbin dc = {supply}
    alter vdnin dc = {supply}
    alter vdnbin dc = 0
    dc vcp {start} {stop} {step}
    wrdata up_{$code}.dat i(vcp)
    destroy all

    alter vupin dc = {supply}
    alter vupbin dc = 0
    alter vdnin dc = 0
    alter vdnbin dc = {supply}
    dc vcp {start} {stop} {step}
    wrdata dn_{$code}.dat i(vcp)
    destroy all
  end
end

* vdum with both switches off at the ends of the range
if {offsets}
  alter vupin dc = {supply}
  alter vupbin dc = 0
  alter vdnin dc = {supply}
  alter vdnbin dc = 0
  foreach code {offset_codes}
    let bit = floor($code / 16)
    let level = bit * {supply}
    alter vicp4 dc = $&level
    let bit = floor($code / 8) - 2 * floor($code / 16)
    let level = bit * {supply}
    alter vicp3 dc = $&level
    let bit = floor($code / 4) - 2 * floor($code / 8)
    let level = bit * {supply}
    alter vicp2 dc = $&level
    let bit = floor($code / 2) - 2 * floor($code / 4)
    let level = bit * {supply}
    alter vicp1 dc = $&level
    let bit = $code - 2 * floor($code / 2)
    let level = bit * {supply}
    alter vicp0 dc = $&level

    dc vcp {low} {high} {span}
    wrdata idle_{$code}.dat v(xcp.vdum) v(vcp)
    destroy all
  end
end

* both switches on at one code and vcp
if {noise}
  let bit = floor({noise_code} / 16)
  alterparam b4 = $&bit
  let bit = floor({noise_code} / 8) - 2 * floor({noise_code} / 16)
  alterparam b3 = $&bit
  let bit = floor({noise_code} / 4) - 2 * floor({noise_code} / 8)
  alterparam b2 = $&bit
  let bit = floor({noise_code} / 2) - 2 * floor({noise_code} / 4)
  alterparam b1 = $&bit
  let bit = {noise_code} - 2 * floor({noise_code} / 2)
  alterparam b0 = $&bit
  alterparam pumpup = 1
  alterparam pumpdn = 1
  reset
  alter vcp dc = {noise_vcp}
  noise v(inoise) vcp dec {decade} {fstart} {fstop}
  setplot noise1
  wrdata noise.dat onoise_spectrum
  destroy all
end

* three-stated through the first pulse, enabled half a period before the next ref edge
if {enable_run}
  * back to code 13 with both switches off, without a reset
  alter vicp4 dc = 0
  alter vicp3 dc = {supply}
  alter vicp2 dc = {supply}
  alter vicp1 dc = 0
  alter vicp0 dc = {supply}
  alter vupin dc = {supply}
  alter vupbin dc = 0
  alter vdnin dc = {supply}
  alter vdnbin dc = 0
  alter vcp dc = {middle}
  * enable_error_pct needs each cycle's charge to about 0.01%, which a truncation tolerance of 0.1 and a charge floor
  * of 0.1 fC hold with an 80 ps step limit
  option trtol=0.1 chgtol=1e-16
  tran {tstep} {tstop} 0 {tmax}
  wrdata enable.dat i(vcp) v(cp_en)
  destroy all
end

* one-sided up and dn trains at each end of the range
if {pulse_run}
  let bit = floor({pulse_code} / 16)
  let level = bit * {supply}
  alter vicp4 dc = $&level
  let bit = floor({pulse_code} / 8) - 2 * floor({pulse_code} / 16)
  let level = bit * {supply}
  alter vicp3 dc = $&level
  let bit = floor({pulse_code} / 4) - 2 * floor({pulse_code} / 8)
  let level = bit * {supply}
  alter vicp2 dc = $&level
  let bit = floor({pulse_code} / 2) - 2 * floor({pulse_code} / 4)
  let level = bit * {supply}
  alter vicp1 dc = $&level
  let bit = {pulse_code} - 2 * floor({pulse_code} / 2)
  let level = bit * {supply}
  alter vicp0 dc = $&level

  * a truncation tolerance of 0.3 and a charge floor of 1 fC keep the steps short on the switch edges, where the
  * charge is made, so the step limit can be 80 ps
  option trtol=0.3 chgtol=1e-15
  alter vcp dc = {pulse_low}
  tran {tstep} {pulse_stop} 0 {tmax}
  wrdata pulse_low.dat i(vcp) v(upb) v(dn) v(xcp.vdum)
  destroy all

  alter vcp dc = {pulse_high}
  tran {tstep} {pulse_stop} 0 {tmax}
  wrdata pulse_high.dat i(vcp) v(upb) v(dn) v(xcp.vdum)
end
.endc
