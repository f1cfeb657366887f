# Loop model

The loop model is a linear phase-domain model of the charge-pump loop whose parameters are measured on the transistor
blocks at the corner being judged. The model bench (`signoff sim signoff/armswing.toml model --corner tt`) measures the
blocks through the corner's header and netlists, evaluates the model and prints the figures below. Every figure it
prints is a model figure: the block parameters come from schematic simulations, and the loop dynamics, noise
integration and relock come from the model.

## Open loop

The open-loop gain from the PFD input to the divided output is

    G(s) = Icp · Z(s) · Kvco / (N · s) · exp(−s · (Tref / 2 + tdiv))

with Kvco in Hz/V, so the two factors of 2π cancel. The exponential holds the PFD's sampling delay of half a reference
period and the divider delay from a tank crossing to the fb edge.

| Quantity | Taken from |
|---|---|
| Icp | mean of the up and dn currents of the band's trim code at the lock vctrl, from the pump bench sweep of every code |
| Z(s) | R1, C1, C2, R3 and C3 of the lf netlist, each device simulated alone at the corner, with the varactor gate load at the lock point added to C3 |
| Kvco | slope at the lock vctrl of the parabola through the three nearest points of the band's coupled tuning curve |
| N | 31 or 32 |
| tdiv | divider bench, sine-fed at 5.0 GHz with N = 32 |

Z(s) is the transimpedance from the pump current into vcp to vctrl. With Y1 = s·C1 / (1 + s·R1·C1) the admittance of
the R1 branch, Ya = Y1 + s·C2 at vcp, Yb = s·(C3 + Cgate) at vctrl and G3 = 1/R3,

    Z(s) = G3 / ((Ya + G3) · (Yb + G3) − G3²)

The bandwidth is the closed-loop −3 dB bandwidth of the output against the reference: the highest offset at which
|G / (1 + G)| falls to 1/√2. It is not the crossover (|G| = 1) and not Icp·R1·Kvco/(2π·N). On a second-order loop with
a damping of 0.707 the two differ by a factor of 1.32. The phase margin is 180° plus the phase of G at the crossover.

## Worst case over the band search

The search picks the band whose vmid count is nearest the target, so the loop can be left anywhere in a band's range.
The bands that the search can pick at a corner are every band whose vmid frequency lies within one count (0.2% of the
target) of the nearest one, for each LO setting. A picked band serves targets from halfway to its lower neighbour's vmid
frequency to halfway to its upper neighbour's (band 0 and band 7 mirror the step to their one neighbour), widened to
at least 55 MHz either side of its own vmid frequency, which is the search residual of the loop budget. The lock vctrl
runs over nine points of that span, limited to the working range of 0.35 V to vdd − 0.35 V, and Kvco, Icp and the gate
load are taken at each point. bw_low_mhz is the lowest bandwidth, bw_high_mhz the highest, and pm_deg the least margin
over both settings, every picked band and every lock point. The bench prints on stderr where each falls.

A lock point at which the parabola's slope is zero or negative leaves the loop without gain. It is kept as a bandwidth
of zero, so bw_low_mhz fails, and it is left out of pm_deg and of the trim, because no pump code can set a margin
there.

## Trim table

The chip holds one pump-code table, so it is computed once at tt (`make trim`, which runs
`python3 -m armswing.trim` on data/blocks_tt.json) and committed as data/trim_table.csv and rtl/pll_ctrl_trim.svh.
For each band the code is chosen whose bandwidth spread over the band's selection range and both settings sits nearest,
on a log scale, to the geometric middle of the 1.2 and 3.0 MHz limits (1.90 MHz). The model bench applies the
committed table at every corner to the band that its own search picks, so corner spread of Kvco and Icp shows in the
bandwidth rows. ICP_TABLE_RESET holds band 0's code in bits 3:0 and band 7's in bits 31:28. A test checks that the
header agrees with the table.

## Noise and jitter

Each source is shaped by its own transfer to the output and integrated from 10 kHz to 40 MHz:

| Source | Density | Transfer to the output phase |
|---|---|---|
| reference | −150 dBc/Hz flat, an assumed 156.25 MHz crystal oscillator floor | N·G/(1+G) |
| divider | −155 dBc/Hz flat at fb, an assumed figure (transistor devices are silent in transient) | N·G/(1+G) |
| PFD and pump | pump output noise with both switches on (pump bench .noise), times the PFD's shortest pulse and fref | (2π/Icp)·N·G/(1+G) |
| R1, R3 | 4kTR at the corner's temperature | their transimpedance to vctrl, then 2π·Kvco/s and 1/(1+G) |
| oscillator | free-running phase noise from the ISF estimate at the 5.0 GHz lock point, coupled mode | 1/(1+G) |

The rms jitter is the square root of the integrated phase variance (twice the single-sideband L(f)) divided by 2π times
the carrier. The jitter is an estimate from simulated sensitivities and device noise, never from a noiseless transient.
The bench writes the noise by source to model_noise.csv in its run folder, and `loop_model.plot_noise` draws it.

## Reference spur

The vctrl ripple amplitude Vk at each reference harmonic k comes from the ripple run of the static phase error bench
(refbuf, PFD, pump and filter in lock with the varactor load) at the 5.0 GHz lock point and its trim code. Each
harmonic gives narrowband FM sidebands at 20·log10(β/2) dBc with β = Kvco·Vk / (k·fref), using the largest local Kvco
over the lock points. ref_spur_dbc is the largest of them.

## Relock after a locked mode switch

The relock figure comes from the time-stepped model (stepped.Loop), which takes the pump current against vctrl, so the
pump's compliance is in it. The oscillator's frequency after the switch is the new mode's tuning curve plus the
transient of a transistor run of the oscillator through the switch (benches/mode_switch.sp). That run holds vctrl
through the filter, switches coupled to direct at 150 ns and back at 350 ns, and records the frequency change in 2 ns
windows for 200 ns after each switch.

For each LO setting and each band the search can pick, the band's tuning curves are moved so that the target lies
55 MHz above and then 55 MHz below its vmid frequency. The loop is locked in one mode, runs 64 cycles with the pump
enabled, and is switched to the other mode at the same band and pump code. The relock time runs from the switch to
the first of 20 consecutive reference cycles whose PFD phase error is within 30 ps. relock_us is the worst case, both
ways. A case in which the loop cannot lock in its starting mode is reported and left out, because the switch into that
mode is the case that fails. A loop that does not relock within 20 µs is printed as 20.

## Printed figures

| Figure | Meaning |
|---|---|
| model.bw_low_mhz | lowest closed-loop −3 dB bandwidth (MHz) |
| model.bw_high_mhz | highest closed-loop −3 dB bandwidth (MHz) |
| model.pm_deg | least phase margin (deg) |
| model.ref_spur_dbc | largest reference spur (dBc) |
| model.jitter_ps | rms jitter from 10 kHz to 40 MHz (ps), worst lock point |
| model.relock_us | worst relock time after a locked mode switch (µs) |

## Block parameter set

data/blocks_tt.json holds the typical block parameters that the time-stepped model and the controller bench use. It is
written by `make blocks`, which runs the model bench at tt four times under signoff sim with ARMSWING_BLOCKS set (the
coupled curves of all eight bands, the direct curves with the pump and thresholds, the start time with the divider
delay, then the rest), because one run would pass the bench's time-out. The file names its generator. model/armswing/blocks.py
reads and checks it.

| Field | Content |
|---|---|
| tuning | coupled curves of every band at 7 vctrl points and direct curves at 3, [[V...], [Hz...]] |
| gate_load | varactor gate load on vctrl (F) at the lock point of the 5.0 GHz setting |
| filter | r1, c1, c2, r3, c3 (ohm, F) |
| pump | up and dn currents (A) of codes 0 to 15 against vctrl |
| tdiv | divider delay (s) |
| amplitude | differential peak tank amplitude at vmid (V), each band and mode |
| amp_threshold | amplitude at which amp_ok asserts, amp_sel 0 and 1 (V) |
| start_ns | time from vco_en rising to amp_ok (amp_sel 0) in direct mode, band 0 at vmid |
| mode_step | frequency change (Hz) against time after a locked switch, both ways |

## Loop bench

The loop bench (`signoff sim signoff/armswing.toml loop --corner tt`, also `make lock`) compares the time-stepped model
with the whole loop on transistors at one corner. It fits the oscillator, divider, pump and filter from this corner's
benches, runs the settling run with a behavioural oscillator and divider around the transistor PFD, pump and filter,
and then runs the whole transistor loop twice from its operating point with vcp preset to the lock voltage.

The fit reads the tuning curve of one band at seven vctrl points and the middle frequencies of its two neighbours in
one oscillator run. The search starts at band 4 and moves to the band whose middle frequency is nearest 5.0 GHz, which
it confirms when both neighbours are farther away. The curve is then moved to the frequency of an oscillator run that
stops where the judged cycles of the loop end, because the tuning reads are taken early.

The settling run lasts 3 µs, which leaves the 20 judged cycles after the slow tail of the filter zero has settled. The
whole loop runs with the pump three-stated first, and the judged cycles begin with the first fb edge after 100 ns. When
that run drifts by more than 5 ps over the judged cycles, the lock voltage is moved by the measured frequency offset over
the local tuning gain and the run is repeated, at most twice. The second run places the reference 250 ps ahead of fb
and enables the pump half a reference period before the first judged edge.

The model agreement is the largest difference between the model's and the pump-on run's phase errors over the eleven
judged edges, divided by the loop's correction at the last of them. That correction is the pump-on error removed from
the first judged edge to the last, with the pump-off drift over the same cycles added back, which is loop.correction
times the first error. A loop that removes nothing, or pushes the error the wrong way, fails the bench. A model with
half or twice the loop gain scores above 40% on a synthetic step, where the same models scored 17% and 31% of the
whole step.

| Figure | Meaning |
|---|---|
| loop.lock_band | band of the fit |
| loop.divider_delay_ps | divider delay from the divider bench, sine-fed at 5.0 GHz with N = 32 (ps) |
| loop.settle_error_ps | largest phase error magnitude over the last 20 cycles of the settling run (ps), mixed run |
| loop.settle_final_ps | phase error at the last cycle of the settling run (ps), mixed run |
| loop.fit_offset_mhz | oscillator frequency less 5.0 GHz in the first pump-off run (MHz) |
| loop.calibrations | pump-off runs repeated to bring the drift within 5 ps |
| loop.lock_vctrl_v | lock voltage of the judged runs (V) |
| loop.drift_ps | change of the pump-off phase error over the judged cycles (ps) |
| loop.preset_error_ps, loop.final_error_ps | pump-on phase error at the first and last judged edge (ps) |
| loop.correction | share of the first error removed by the last judged edge, net of the pump-off drift |
| loop.step_error_pct | model agreement as defined above (%) |
| loop.divide_ratio | oscillator cycles in each judged fb period, one figure a cycle |
| loop.power_mw | supply power of the pump-on run over the judged cycles (mW) |

The bench also leaves loop_run.json in its run folder, with the settling errors, the pump-on, pump-off and model
errors, the corner, commit and date, from which `loop.plot` draws the lock transient.
