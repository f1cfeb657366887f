peakdet threshold search, differential 5 GHz tank drive

.param amp = 0.6
.param sel = 0
.param vcm = 0.9

vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
xbias vdd 0 bias_en itail ishift ibuf ipre iref ipk vmid vvar bias

* consumer diodes on the unused bias outputs
xltail itail itail vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=1
xlshift ishift ishift 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
xlpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
xlref iref iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1

* tank drive, 150 ohm each side like the tank
vtp sp 0 dc {vcm} ac 0.5 sin({vcm} {amp/2} 5e9 0 0 0)
vtn sn 0 dc {vcm} ac 0.5 180 sin({vcm} {amp/2} 5e9 0 0 180)
rtp sp tank_p 150
rtn sn tank_n 150

* controller: clear for 20 ns, then read amp_ok 75 ns after release
vsel select 0 {sel*vdd}
rsel select amp_sel 1k
vclr clear 0 pulse(0 {vdd} 0 100p 100p 20n 1)
rclr clear pk_clr 1k
vddp vddp 0 {vdd}
xdet tank_p tank_n ipk vmid amp_sel pk_clr amp_ok vddp 0 peakdet

* synchroniser input stand-in
xsp amp_okb amp_ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
xsn amp_okb amp_ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

.options method=trap
.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
save v(amp_ok) v(vdd)

* bisection state lives in shell variables because each tran opens a new plot
foreach selection {selections}
  alterparam sel = $selection
  set low = {low}
  set high = {high}
  repeat {steps}
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam amp = $middle
    reset
    tran 4p 100n 0 4p
    meas tran okay avg v(amp_ok) from=95n to=100n
    meas tran supply avg v(vdd) from=95n to=100n
    if okay > supply / 2
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let found = ($low + $high) / 2
  echo "assert_sel{$selection}_v = $&found"
end

* supply current at rest and load on each tank node at 5 GHz
op
let peakdet_idd_ua = -i(vddp) * 1e6
print peakdet_idd_ua
ac lin 1 5e9 5e9
let tank_cin_ff = 1e15 * imag(-i(vtp) / v(tank_p)) / (2 * pi * 5e9)
let tank_rin_kohm = 1e-3 / real(-i(vtp) / v(tank_p))
print tank_cin_ff tank_rin_kohm
.endc
