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
| Icp | mean of the up and dn currents of the band's trim code at the lock vctrl, from the pump bench sweep of the codes that the table uses |
| Z(s) | R1, C1, C2, R3 and C3 of the lf netlist, each device simulated alone at the corner, with the varactor gate load at the lock vctrl added to C3 |
| Kvco | slope at the lock vctrl of the parabola through the three nearest reads of the band's coupled tuning curve |
| N | 31 or 32 |
| tdiv | divider bench, sine-fed at 5.0 GHz with N = 32, mean over the fb edges of a 10-period run |

Z(s) is the transimpedance from the pump current into vcp to vctrl. With Y1 = s·C1 / (1 + s·R1·C1) the admittance of
the R1 branch, Ya = Y1 + s·C2 at vcp, Yb = s·(C3 + Cgate) at vctrl and G3 = 1/R3,

    Z(s) = G3 / ((Ya + G3) · (Yb + G3) − G3²)

The bandwidth is the closed-loop −3 dB bandwidth of the output against the reference: the highest offset at which
|G / (1 + G)| falls to 1/√2. It is not the crossover (|G| = 1) and not Icp·R1·Kvco/(2π·N). On a second-order loop with
a damping of 0.707 the two differ by a factor of 1.32. The phase margin is 180° plus the phase of G at the crossover.

## Selection window

The search presets vctrl to the bias block's vmid and counts fb over a window that holds 512 edges at the target, so
one count is 1/512 of the frequency (9.8 MHz at 5.0 GHz). It chooses the band whose count is nearest 512. A band can
therefore be left with the target anywhere within its selection window:

| Edge | Distance from the band's vmid frequency fb |
|---|---|
| towards a neighbour | half the step to that neighbour's vmid frequency, plus fb/512 |
| below band 0, above band 7 | (MARGIN + 1) · fb/512, with MARGIN at its reset value of 4 |

The extra count on every edge covers the one count either way to which each window reads. A target past the outer edge
of band 0 or band 7 is rejected with cal_fail. The vmid frequencies are read at the vmid voltage that the pump bench
measures on the bias block, not at vdd/2, and they must rise strictly with the band code, or the window fails.
`loop_model.band_windows` gives each band's window and its lock points at one corner, and both the model bench and
the trim use it. On the tt block set (data/blocks_tt.json) the windows reach 36 to 51 MHz either side of the vmid frequencies, which
puts vctrl between 0.54 and 1.12 V.

The lock points are nine targets spread evenly over the window, each placed at the vctrl where the band's coupled
tuning curve reaches it. A target that the curve does not reach inside the working range (0.35 V to vdd − 0.35 V)
is kept as one point at that end of the range. The loop cannot hold lock there, so the model bench counts it as a
bandwidth of zero and bw_low_mhz fails. A point at which the tuning parabola's slope is zero or negative is treated
the same way. Such points are left out of pm_deg and of the trim's choice, because no pump code can set a margin there.

## Worst case over every band

The bandwidth and phase-margin rows hold after trim over both settings and every band, so the model bench judges every
lock point of every band's window at N = 31 and at N = 32, with the local Kvco, the pump current of the band's trim
code at that vctrl, and the gate load at that vctrl. bw_low_mhz is the lowest bandwidth, bw_high_mhz the highest, and
pm_deg the least margin. The bench prints on stderr the case that sets each figure (setting, band, target, vctrl,
Kvco and Icp) and every target that a band cannot hold.

The bench reads each band's coupled curve at five vctrl values: both ends of the working range, vmid, vmid − 0.3 V
and vmid + 0.2 V, the last two dropped if they come within 50 mV of a range end. The reads at vmid give the vmid
frequencies. The eight bands are read in two transients side by side, the first four bands of the Gray order below
in one and the last four in the other, on the oscillator bench's deck, which holds the oscillator with its bias block,
output buffer, prescaler, peak detector and loop filter. The counters stand as their measured input of
68 fF on pout, with mc held low. The model bench steps the deck through the oscillator bench's own staircase routine
with holds of its own.

Each run starts from the kick in direct mode at its first band and vctrl, as the controller starts the core, and
switches to coupled mode with band and vctrl kept. The bands are then stepped in Gray order, each swept up or down in
turn, so that a band change keeps vctrl and never switches two band bits at once. The reads need only vmid, which a
short run of the pump deck gives first, so the divider delay and the pump sweep run beside them. The mode switch run,
the direct reads of the bands other than the lock band and the noise runs run beside them too, at the lock point that
the corner's block set gives (below), and the ripple run follows, so the bench runs up to six ngspice processes at a
time. The holds are:

| Step | Hold |
|---|---|
| direct-mode start from the kick | 100 ns, and 45 ns in the run of the coupled reads |
| switch to coupled mode | 150 ns |
| switch to direct mode | 120 ns |
| band change | 20 ns |
| band change with a falling band bit | 32 ns |
| vctrl step | 17 ns |

Each point is read over the last 7 ns of its hold. The start and mode-switch holds come from a 500 ns mode switch run
at band 4, 0.805 V at tt, in which the frequency after the switch to coupled mode was still 0.3 MHz from its final
value after 159 ns, and after the switch back to direct 0.13 MHz after 119 ns. The coupled reads need only a running
oscillator before their switch, and at tt a start of 45 ns instead of 100 ns moved their 40 reads by 0.06 MHz at
most. A read whose differential peak is under 20 mV is a tank ringing out, not an oscillator, so it stops the bench
with its band, vctrl and mode.

A 17 ns hold was taken to leave about 1 MHz of settling after a 0.3 V step, but on the third resize plain 17 ns reads
lie 1.6 to 8.9 MHz from 45 ns reads at tt (note on the model bench's time), so the reads sweep each band in one
direction. With four bands to a run, on the core before both
resizes, reads on a downward sweep lay 4.6 to 7.0 MHz above the upward reads of the tt block set, and upward ones within
1.8 MHz. The block set's seven-point curves are used by the trim and the controller's bench. With the five reads taken
from a monotone interpolation of the tt block set's curves, the local Kvco over every window falls between 0.94 and
1.04 times the one from the seven points.

The varactor gate load is measured at 0.1 V steps over the working range and interpolated. The bank does not bias the
varactors, so one band serves: at tt bands 0, 4 and 7 gave the same load to 0.1 fF at five vctrl values (636 fF at
0.35 V to 245 fF at 1.45 V). A 0.2 pF error in the gate load moves the bandwidth by about 1.7%.

## Trim table

The chip holds one pump-code table, so it is chosen over the lock points of the block sets of all five corners
(`make trim`, which runs `python3 -m armswing.trim` on data/blocks_tt.json, data/blocks_ss_hot.json,
data/blocks_ff_cold.json, data/blocks_ss_cold.json and data/blocks_ff_hot.json) and committed as data/trim_table.csv
and rtl/pll_ctrl_trim.svh. Each corner's windows are taken from its own block set. For each band the code is chosen
whose bandwidth spread, over every window point of every corner and both settings, has its middle nearest on a log
scale to the geometric middle of the 1.2 and 3.0 MHz limits (1.90 MHz). The middle rises with the code, so the trim
bisects over the codes. A missing or unreadable block set, or two sets of one corner, stops the trim.

The DAC has codes 0 to 15. The search runs on past code 15 with the current extrapolated at 10 µA a code, and a band
whose code ends at 15 is printed with the code and current at vmid that it would take unclamped. The table still
holds 15 for that band. The trim also prints every target that a band cannot reach inside the working range at a
corner. icp_ua in the table is the current at the first block set's vmid (tt). The model bench applies the committed
table at every corner, so corner spread of Kvco and Icp shows in the bandwidth rows. ICP_TABLE_RESET holds band 0's
code in bits 3:0 and band 7's in bits 31:28. A test checks that the header agrees with the table, and both files name
the block sets that generated them.

On the block sets of the third resize of the core (`make -j5 blocks` and `make trim` from commit 1c31368, 2026-12-24,
model figures from the extracted core and schematic blocks) every band takes a code below the top of the DAC. The
spread over the five corners is larger than the limits allow, because the local Kvco across the windows runs from about
110 MHz/V at ff_hot to 477 MHz/V at ss_cold:

| Band | Code | Icp at vmid (uA) | Bandwidth over the five corners (MHz) | Least margin (deg) |
|---|---|---|---|---|
| 0 | 13 | 143.1 | 1.01 to 3.47 | 67.5 |
| 1 | 13 | 143.1 | 0.99 to 3.53 | 67.4 |
| 2 | 13 | 143.1 | 0.95 to 3.86 | 66.7 |
| 3 | 12 | 132.9 | 1.03 to 3.58 | 67.3 |
| 4 | 12 | 132.9 | 0.96 to 3.96 | 66.5 |
| 5 | 11 | 122.8 | 1.09 to 3.64 | 67.2 |
| 6 | 10 | 112.6 | 0.94 to 3.68 | 67.1 |
| 7 | 9 | 102.4 | 1.04 to 3.35 | 67.7 |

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
over the lock points of every band. ref_spur_dbc is the largest of them.

## Relock after a locked mode switch

The relock figure comes from the time-stepped model (stepped.Loop), which takes the pump current against vctrl, so the
pump's compliance is in it. The oscillator's frequency after the switch is the new mode's tuning curve plus the
transient of a transistor run of the oscillator through the switch, on the same deck as the coupled reads. That run
holds the lock band at the lock vctrl through the filter. It starts in direct mode, switches to coupled mode at 100 ns
and back to direct mode at 250 ns. It records the frequency change in 2 ns windows for 150 ns after the switch to
coupled mode and for 120 ns after the switch back, each against the mean frequency of the 20 ns before its switch.

For each LO setting and each band that its target can choose at the corner, the band's coupled and direct tuning
curves are moved so that the target lies at the lower and then at the upper edge of the band's selection window. The
loop is locked in one mode, runs 64 cycles with the pump enabled, and is switched to the other mode at the same band
and pump code. The relock time runs from the switch to the first of 20 consecutive reference cycles whose PFD phase
error is within 30 ps. relock_us is the worst case, both ways, and the bench prints the case that sets it. A case in
which the loop cannot lock in its starting mode is reported and left out, because the switch into that mode is the
case that fails. A loop that does not relock within 20 µs is printed as 20. The direct curves of the lock band and of
the bands that the two settings can choose are read at the same five vctrl values as the coupled curves, so both
curves are interpolated alike between the reads.

Those bands and the lock point are known only after the coupled reads, so the mode switch and noise runs start from
the corner's block set. Its coupled curves are taken at the bench's five vctrl values, and its list of bands holds
every band whose selection range, widened by 10 MHz, holds a target of either setting. After the coupled reads the
bench compares their plan with it. Where the lock band differs, the lock points part by more than 10 mV or the reads
choose a band outside the list, the mode switch and noise runs are made again at the reads' plan. Only the direct
curves of the reads' bands are kept, and the mode step is judged against the curves at the vctrl where it was held.
Over 10 mV the curves' difference in the lock band changes by 0.1 to 0.8 MHz on the five block sets. At tt the block
set puts the lock at 0.753 V and the reads at 0.755 V, with bands 3, 4 and 5 in both. At ss_cold they part by 24 mV
(0.776 and 0.752 V), so the runs are made again there (clean-clone CI run of commit 4cf28ab, 2026-12-25). The lock
band is read in the mode switch run after 370 ns, where the mode step is judged against its curve, and the other bands
follow in Gray order from it in a run of their own beside it, from their own start in direct mode, with the holds of
the coupled reads. Each band is swept in the same direction as in the coupled reads, because a 17 ns hold leaves a
settling error of a few MHz that follows the direction of the sweep. Where the start of a sweep is not the vctrl of
the read before it, that first point is held twice and only its second read is kept.

The new mode's curve less the measured step does not meet the old curve exactly, so the model keeps the frequency
continuous at the switch. The transient is added as measured, and the difference that is left at the switch fades out
linearly over the length of the transient. The bench prints the final change of each transient less the difference of
the two curves at the lock point. When either exceeds 3 MHz, the direct curve misplaces the step, and the bench fails
with an error instead of printing relock_us. The block set is refused on the same condition.

## Printed figures

| Figure | Meaning |
|---|---|
| model.bw_low_mhz | lowest closed-loop −3 dB bandwidth (MHz) |
| model.bw_high_mhz | highest closed-loop −3 dB bandwidth (MHz) |
| model.pm_deg | least phase margin (deg) |
| model.ref_spur_dbc | largest reference spur (dBc) |
| model.jitter_ps | rms jitter from 10 kHz to 40 MHz (ps), worst lock point |
| model.relock_us | worst relock time after a locked mode switch (µs) |

## Block parameter sets

data/blocks_CORNER.json holds the block parameters of one corner (tt, ss_hot, ff_cold, ss_cold and ff_hot). The trim
reads all five, and the time-stepped model of the controller's bench reads data/blocks_tt.json. `make blocks` writes
them outside CI, running the model bench at each corner four times under signoff sim with ARMSWING_BLOCKS set (the
coupled curves of all eight bands, the direct curves with the pump and thresholds, the start time with the divider
delay, then the rest), because one run would pass the bench's time-out. `make -j5 blocks` runs the five corners side
by side, one ngspice thread each, with each run's reports under build/blocks/. Each file names its generator and
corner. model/armswing/blocks.py reads and checks it.

| Field | Content |
|---|---|
| tuning | coupled and direct curves of every band at the same 7 vctrl points, [[V...], [Hz...]] |
| vmid | the bias block's vmid (V), from the pump bench |
| gate_load | varactor gate load on vctrl (F) at the lock point of the 5.0 GHz setting |
| filter | r1, c1, c2, r3, c3 (ohm, F) |
| pump | up and dn currents (A) of codes 0 to 15 against vctrl |
| tdiv | divider delay (s) |
| amplitude | differential peak tank amplitude at vmid (V), each band and mode |
| amp_threshold | amplitude at which amp_ok asserts, amp_sel 0 and 1 (V) |
| start_ns | time from vco_en rising to amp_ok (amp_sel 0) in direct mode, band 0 at vmid |
| mode_step | frequency change (Hz) against time after a locked switch, both ways |

## Loop bench

The loop bench (`signoff sim signoff/armswing.toml loop --corner tt`, also `make lock`) compares the time-stepped and
the linear model with the whole loop on transistors at one corner. It fits the oscillator, pump and filter from this
corner's benches, runs the whole transistor loop from its operating point with vcp preset to the lock voltage at two
lock points, and runs the settling run with a behavioural oscillator and divider around the transistor PFD, pump and
filter. One whole-loop run holds both the pump-off and the pump-on judged cycles of a lock point.

The fit reads the tuning curve of one band at seven vctrl points and the middle frequencies of its two neighbours in
one run of the oscillator bench, which starts in direct mode and switches to coupled mode before the first read. The
search starts at the band that the corner's block set (data/blocks_CORNER.json) puts nearest 5.0 GHz at the middle
tuning point, which is the search's own rule, so one run normally settles it. It moves to the band whose middle
frequency is nearest 5.0 GHz, which it confirms when both neighbours are farther away. A neighbour nearer by 14 MHz or
less does not move the search from a band whose tuning curve spans 5.0 GHz, because a neighbour's read has been seen
that far off its own. The search takes the oscillator bench's reads as they are, including its refusal of a tank that
does not oscillate (a read under 20 mV, or one that loses more than 10% between the halves of its window), so a silent
tank fails the bench with the point named instead of giving a frequency. The curve is then moved to the frequency over
the last 10 ns of a 164 ns oscillator run in coupled mode, because the tuning reads are taken early.

The pump runs at the band's code in the shipped trim table (data/trim_table.csv, read by the trim's own reader), and
the pump bench sweeps that code alone. A code that does not fit the icp inputs of the bench decks stops the bench.

The whole-loop run starts with the pump three-stated. One reference period before 100 ns the run stops, moves the
reference to lead the last fb edge by the 250 ps preset, sets the pump enable and resumes. The ten pump-off judged
cycles start two periods after that fb edge, and the ten pump-on judged cycles follow at once, with the pump enabled
half a period before the first of them. A run whose first pump-off error misses the preset by more than 25 ps is
refused. When the pump-off cycles drift by more than 5 ps at the typical point, the lock voltage is moved by the
measured frequency offset over the local tuning gain and the whole-loop run is repeated, at most twice. Every run that
may be repeated stops again half a period after the fb edge of the last pump-off edge, and ends there when its phase
error has moved by more than 12 ps from the preset since the reference was placed, which is twice the drift target
over those twelve periods. Such a cut run gives its offset as a probe does, and the last run allowed is never cut.

The second point's runs start beside the first whole-loop run of the typical point, and the settling run starts
when that run has ended, because it places the settling run's reference. Both then run beside the typical point's
recalibrations, each in its own ngspice process, so the bench runs up to three at a time.

The divider delay is read from the last whole-loop run of each lock point, over the fb edges of its judged cycles, as
the delay from the tank crossing that clocked the last prescaler state change ahead of each fb edge, which is the
divider bench's rule. Edges that spread by more than 5 ps stop the bench. Both models take this delay. The settling
run is placed with the delay of the first typical run, over its pump-off cycles when that run was cut, because the
delay cancels out of it.

### Lock points

The typical lock point is the lowest vctrl at which the fitted curve reaches 5.0 GHz. The second lock point is the
lock point of the band's selection window (Selection window above) with the lowest local Kvco, taken from the coupled
curve of the corner's block set. On the block sets of the third resize it is the bottom of the window at four corners
and the top at ss_cold:

| Corner | Band | Typical vctrl (V) | Kvco there (MHz/V) | Second point (V) | Kvco there (MHz/V) |
|---|---|---|---|---|---|
| tt | 5 | 0.771 | 250 | 0.664 | 202 |
| ss_hot | 6 | 0.830 | 290 | 0.539 | 160 |
| ff_cold | 3 | 1.025 | 264 | 1.180 | 216 |
| ss_cold | 2 | 0.786 | 383 | 0.997 | 314 |
| ff_hot | 6 | 1.017 | 245 | 0.460 | 139 |

The loop is held at the second point by moving the reference instead of the band, and vctrl stays at the second
point. The first reference is the oscillator bench's settled read there over N. A probe, a whole-loop run that stops
half a period after the pump-off cycles, reads the frequency offset at that reference. A probe that cannot be read is
made again with the reference moved by what the first typical run ran beyond the fitted curve. Each run after the
probe moves the reference by the offset of the run before, at most twice. The pump is three-stated up to the end of the pump-off cycles, so a moved reference leaves the oscillator's run
up to there as it was, and one move normally brings the drift within 5 ps. The reference moves by 2.2% or less. The
gate load is measured again at the second vctrl.

### Model agreement

Each model is placed in lock at the calibrated vctrl with the transistor loop's first pump-on error and run for the
same eleven judged edges. The time-stepped model takes the fitted curve, the pump currents of the code against vctrl,
the filter, the gate load at the lock point and the divider delay. The linear model has the elements of the open loop
of the bandwidth and margin rows, with the mean pump current and the local Kvco at the lock point. Its phase-step
response puts Icp times the error onto vcp at each reference edge, the error being the oscillator's phase tdiv before
the edge, and advances the filter and the phase exactly between edges. It follows a time-stepped model of the same
values to 0.2% of the correction on the synthetic loop of the tests.

The step response of G(s) itself, whose half period of delay stands for that sampling, is computed as well and printed
as linear_averaged_error_pct, but it is not part of the agreement. Its averaged PFD spreads each edge's charge over the
period after the delay, so over the first cycles it lags a sampled loop by about a cycle whatever the loop's values. It
scored 12 to 19% at the typical points and up to 30% at the second points (note Model agreement at the second lock
point). In the frequency domain the same delay is the usual approximation of
the sampling for a bandwidth far below fref, as here (about fref/80).

The agreement of one model at one lock point is the largest difference between its phase errors and the pump-on
cycles' over the eleven judged edges, divided by the loop's correction at the last of them. That correction is the
pump-on error removed from the first judged edge to the last, with the pump-off drift over the same cycles added back,
which is loop.correction times the first error. A loop that removes nothing, or pushes the error the wrong way, fails
the bench. step_error_pct is the worst of the four comparisons.

Ten cycles remove about 40% of the step, so a model whose gain is 20% off scores about 20%. On the synthetic loop of
the tests (Kvco 200 MHz/V, 140 µA, the plan's filter, 3 ps of drift), time-stepped models with 0.4 and 1.7 times the
loop gain score 54% and 59%, and one with no gain 97%, where the same models scored 21%, 23% and 37% of the whole step.
The linear model with those gains scores within a point of the time-stepped one.
A longer judged span would make the row less sensitive to the gain, because the correction grows faster than the
difference. On the same loop, 0.8 and 1.25 times the gain score 15% and 24% over ten cycles but 11% and 18% over
twenty.

| Figure | Meaning |
|---|---|
| loop.lock_band | band of the fit |
| loop.pump_code | pump code of that band in the trim table |
| loop.divider_delay_ps | divider delay in the last whole-loop run of the typical point (ps) |
| loop.settle_error_ps | largest phase error magnitude over the last 20 cycles of the settling run (ps), mixed run |
| loop.settle_final_ps | phase error at the last cycle of the settling run (ps), mixed run |
| loop.fit_offset_mhz | oscillator frequency less 5.0 GHz over the pump-off cycles of the first whole-loop run (MHz) |
| loop.calibrations | whole-loop runs repeated to bring the drift within 5 ps (0 to 2) |
| loop.lock_vctrl_v | lock voltage of the last whole-loop run (V) |
| loop.drift_ps | change of the pump-off phase error over the judged cycles (ps) |
| loop.preset_error_ps, loop.final_error_ps | pump-on phase error at the first and last judged edge (ps) |
| loop.correction | share of the first error removed by the last judged edge, net of the pump-off drift |
| loop.stepped_error_pct, loop.linear_error_pct | agreement of the time-stepped and the linear model at the typical point (%) |
| loop.linear_averaged_error_pct | agreement of the step response of G(s) with its averaged PFD, printed only (%) |
| loop.low_gain_fref_mhz | reference frequency of the last whole-loop run at the second lock point (MHz) |
| loop.low_gain_kvco_mhz_v | local Kvco of the fitted curve at the second point (MHz/V) |
| loop.low_gain_fit_offset_mhz, loop.low_gain_vctrl_v, loop.low_gain_drift_ps, loop.low_gain_correction | the figures above for the second point, the offset from its probe |
| loop.low_gain_calibrations | whole-loop runs after the probe at the second point, each with the reference moved (1 or 2) |
| loop.low_gain_stepped_error_pct, loop.low_gain_linear_error_pct, loop.low_gain_linear_averaged_error_pct | the three agreements at the second point (%) |
| loop.step_error_pct | worst of the four agreements (%) |
| loop.divide_ratio | oscillator cycles in each pump-on fb period of the typical point, one figure a cycle |
| loop.power_mw | supply power over the pump-on judged cycles of the typical point (mW) |

The settling run starts from the fitted lock voltage with the 250 ps preset and lasts 2 µs. Over the last 20 cycles
the error has settled to within about 2 ps of where a 3 µs run leaves it (note Run time of the loop bench). Its longest
time step is 200 ps. A longer step barely reduces the time points,
because the pump and PFD edges set most of them, and a looser reltol than 1e-4 moves the trajectory by more than the
static error it measures (note Run time of the loop bench).

The bench also leaves loop_run.json in its run folder, with the settling errors, the pump-on, pump-off and model
errors of both lock points, the corner, commit and date, from which `loop.plot` draws the lock transient.
