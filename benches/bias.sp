bias output currents, vmid, vvar and start-up

.param ramp = 20n

* nominal, each output into its consumer's diode
vdd vdd 0 {vdd}
vload vload 0 {vdd}
xb vdd 0 vdd itail ishift ibuf ipre iref ipk vmid vvar bias
vmtail ltail itail 0
xltail ltail ltail vload vload sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=1 mult=4
vmshift ishift lshift 0
xlshift lshift lshift 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
vmbuf ibuf lbuf 0
xlbuf lbuf lbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
vmpre ipre lpre 0
xlpre lpre lpre 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
vmref iref lref 0
xlref lref lref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
vmpk ipk lpk 0
xlpk lpk lpk 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1

* output resistance, outputs held at the ends of their consumers' range
vdr vdr 0 {vdd}
xr vdr 0 vdr rtail rshift rbuf rpre rref rpk rmid rvar bias
vhigh rtail 0 {vdd - 0.7}
vlow slow 0 0.65
vrshift rshift slow 0
vrbuf rbuf slow 0
vrpre rpre slow 0
vrref rref slow 0
vrpk rpk slow 0

* bias_en low
vdo vdo 0 {vdd}
xo vdo 0 0 otail oshift obuf opre oref opk omid ovar bias
xotail otail otail vdo vdo sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=1 mult=4
xoshift oshift oshift 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
xobuf obuf obuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
xopre opre opre 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
xoref oref oref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
xopk opk opk 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1

* start-up on a supply ramp with bias_en tied to the supply
vds sup 0 pwl(0 0 {ramp} {vdd})
rds sup vds 10
xs vds 0 vds stail sshift sbuf spre sref spk smid svar bias
vstail mtail stail 0
xstail mtail mtail vds vds sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=1 mult=4
vsshift sshift mshift 0
xsshift mshift mshift 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
vsbuf sbuf mbuf 0
xsbuf mbuf mbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
vspre spre mpre 0
xspre mpre mpre 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
vsref sref mref 0
xsref mref mref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
vspk spk mpk 0
xspk mpk mpk 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1

* bias_en rising with the supply up
vde vde 0 {vdd}
vden enable 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
rden enable en 100
xe vde 0 en etail eshift ebuf epre eref epk emid evar bias
vetail ntail etail 0
xetail ntail ntail vde vde sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=1 mult=4
veshift eshift nshift 0
xeshift nshift nshift 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
vebuf ebuf nbuf 0
xebuf nbuf nbuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
vepre epre npre 0
xepre npre npre 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
veref eref nref 0
xeref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
vepk epk npk 0
xepk npk npk 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1

* trap rings point to point in the ammeter currents, so it is damped slightly
.options method=trap xmu=0.45
.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
set wr_singlescale
set wr_vecnames

* currents into the consumers
op
let itail_ua = i(vmtail) * 1e6
let ishift_ua = i(vmshift) * 1e6
let ibuf_ua = i(vmbuf) * 1e6
let ipre_ua = i(vmpre) * 1e6
let iref_ua = i(vmref) * 1e6
let ipk_ua = i(vmpk) * 1e6
let vmid_v = v(vmid)
let vvar_v = v(vvar)
let vmid_ratio = v(vmid) / v(vdd)
let idd_ua = -i(vdd) * 1e6
let idd_off_ua = -i(vdo) * 1e6
print itail_ua ishift_ua ibuf_ua ipre_ua iref_ua ipk_ua vmid_v vvar_v vmid_ratio idd_ua idd_off_ua
print v(ltail) v(lshift) v(lbuf) v(lpre) v(lref) v(lpk) v(omid) v(ovar)
setplot const
let supply = op1.v(vdd)

* current change over each consumer's voltage range, 0.5 to 0.95 V sourced and vdd - 0.9 to vdd - 0.5 sunk
dc vlow 0.5 0.95 0.45
let change = vector(5)
let change[0] = abs(i(vrshift)[1] - i(vrshift)[0]) / i(vrshift)[0]
let change[1] = abs(i(vrbuf)[1] - i(vrbuf)[0]) / i(vrbuf)[0]
let change[2] = abs(i(vrpre)[1] - i(vrpre)[0]) / i(vrpre)[0]
let change[3] = abs(i(vrref)[1] - i(vrref)[0]) / i(vrref)[0]
let change[4] = abs(i(vrpk)[1] - i(vrpk)[0]) / i(vrpk)[0]
let source_reg_pct = 100 * vecmax(change)
print source_reg_pct
let top = const.supply - 0.5
let bottom = const.supply - 0.9
dc vhigh $&bottom $&top 0.4
let itail_reg_pct = 100 * abs(i(vhigh)[1] - i(vhigh)[0]) / abs(i(vhigh)[0])
print itail_reg_pct

* start-up on a fast and a slow supply ramp, outputs to files for the start-up error
foreach rise 20n 10u
  alterparam ramp = $rise
  reset
  if $rise = 20n
    tran 1n 3u 0 1n
    wrdata bias_ramp_fast.txt i(vstail) i(vsshift) i(vsbuf) i(vspre) i(vsref) i(vspk) v(smid) v(svar)
  else
    tran 10n 13u 0 10n
    wrdata bias_ramp_slow.txt i(vstail) i(vsshift) i(vsbuf) i(vspre) i(vsref) i(vspk) v(smid) v(svar)
  end
  destroy all
end

* settling after bias_en rises at 100 ns
alterparam ramp = 20n
reset
tran 1n 2.1u 0 1n
wrdata bias_enable.txt i(vetail) i(veshift) i(vebuf) i(vepre) i(veref) i(vepk) v(emid) v(evar)
.endc
