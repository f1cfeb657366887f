peak detector comparator inputs at the bias currents of the preset run's amplitude reads

* one detector per amplitude, amp_sel and ipk, each with its own tank drive of 150 ohm a side
vdd vdd 0 {vdd}
.param clear={clear}
vclear clear 0 pwl(0 {vdd} {clear} {vdd} {clear + 100p} 0)
{probes}

.options method=trap
.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
tran {step} {stop} 0 {largest}
{reads}
.endc
