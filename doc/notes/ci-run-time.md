# CI run past its time limit

The CI run of commit 9a8dce9 did not finish within its 7200 s. What it printed ends at the lock check of the armswing
configuration, so none of its bench times is known. The CI run that landed commit 94c7bd7 passed in 68 minutes.

## Cause

signoff starts the runs of a configuration on 8 workers, one corner or one mismatch sample a worker, bench after
bench in the order in which each bench's first row stands. The run folders of the stopped clean-clone run of commit
973a22c show the five vco runs and three model runs starting together, then the other two model runs, the spe
samples, isf and divider. The loop bench, whose first row (power) follows theirs, starts only when every one of those
has started, and the band_ends bench, whose only row is the project's own, after it. The sign-off therefore lasts
about as long as the first benches' share of the cores plus the longest loop run.

Commit 973a22c lengthened the oscillator sweep from 661 to 941 ns, in the first part, and added the band_ends bench
(986 ns a corner), which runs beside the loop benches. ngspice runs also slow each other down on this machine: a
120 ns staircase of the oscillator deck on KLU took 81 s alone and 97 and 109 s beside three other runs of the same
deck. The runs below showed two benches at or past their limits:

- The model bench at tt took its whole 30 minutes and was stopped in its noise section (`signoff sim` on the tree of
  commit 9a8dce9 with KLU on the oscillator deck, load average 4 to 5).
- The loop bench ran its stages one after another. Here a whole-loop run took about 10 minutes at a load average of 4
  to 5, and the settling run 7.6 minutes, so a corner that takes two recalibrations at each lock point (ff_hot took
  three runs at the second point in the runs of commit 2e7ead4) needs about 75 minutes against its 60.

## First changes

- The oscillator deck (benches/vco.sp) runs on KLU. It runs transients only. On a 120 ns staircase of the band_ends
  deck at tt every tank crossing agreed within 0.1 fs, and the run took 79.6 s against 94.8 s side by side. The vco
  bench at tt printed every figure of the clean-clone run of commit 973a22c to its printed digits, but for
  direct_settle_pct and settle_drift_mhz in their last digit and swing_ns (43.8003 against 43.7928 ns, within the
  start run's 8 ps step). The 40 coupled reads of the model bench moved by 1.3 fs at most in their crossings. Device
  bypass was tried as well and dropped: it moved the same staircase by 1.4 to 3.3 MHz.
- The loop bench holds its second lock point by the reference alone. A probe, a whole-loop run that stops half a
  period after the pump-off cycles (174 ns instead of 242), reads the offset there at the oscillator bench's settled
  read over N, and the next run moves the reference by it. The pump is three-stated up to there, so the oscillator's
  run does not change, and one move brings the drift within 5 ps. Before, vctrl was moved and the run repeated at
  most twice.
- The loop bench runs the second point beside the first typical run, and the settling run after that run, which
  places it, both beside the typical point's recalibrations. A loop run therefore has up to three ngspice processes.
- The model bench reads its coupled curves in two runs side by side, the first four bands of the Gray order in one
  and the last four in the other, each from its own start, and runs the divider delay beside them. The mode switch
  run, the ripple run and the noise runs then run side by side.

## Runs of the first changes

`signoff sim` at tt on the tree of commit 9a8dce9 with these changes, 2026-12-25, with two to three such runs on the
machine (load average 4 to 6), extracted core and schematic blocks.

| Bench | Before | After |
|---|---|---|
| vco, KLU only | 25 minutes in the stopped run of commit 973a22c, at a heavier load | 15.0 minutes |
| model | stopped at its 30-minute limit (KLU only) | 21.3 minutes |
| loop | not run before; about 45 minutes from its stage times below | 30.3 minutes |

Loop stages in these runs: band search and settled staircase about 8.7 minutes, a whole-loop run 10 to 13 minutes,
a probe 8.5 to 8.7 minutes, the settling run 7.6 to 8.5 minutes. A run of the same bench with the second point started
after the first typical run took 37.8 minutes at tt and 37.4 at ff_hot.

The typical point printed the same figures to every digit in both loop runs at tt: settle_error_ps 3.43, drift_ps
-3.81, correction 0.369, power_mw 28.04. At the second point the probe read -0.76 MHz, and one move of the reference
left 0.05 ps of drift. With the first reference placed the old way the probe read -1.06 MHz at tt and -3.54 MHz at
ff_hot, and one move left -0.06 and -0.16 ps. step_error_pct read 10.25% at tt (10.36% with the old placement) and
11.43% at ff_hot. The model bench with the two coupled runs printed bw_low_mhz 1.3621 (1.3621 with one run),
bw_high_mhz 2.949 (2.946), pm_deg 68.25 (68.26), relock_us 2.349 (2.355), ref_spur_dbc -74.04 (-74.15) and jitter_ps
0.690 (0.691). The section runs side by side alone printed the one-run figures to every digit.

Reading every direct curve in a run of its own beside the mode switch run was tried as well. It cut the model bench to
17.3 minutes, but the lock band's direct curve, read after a fresh start instead of after the switch back, moved the
mode step against the curves' difference to +3.51 and -3.64 MHz at tt (+2.25 and -2.39 MHz before), past the 3 MHz
check, so relock_us was not measured.

A clean-clone `.ci/run` of commit 615a9c5 (2026-12-25, empty HOME, nothing else on the machine) was stopped 52
minutes in, before the loop benches had started, because it showed the model bench still too slow under the full
load of the sign-off (load average 10 to 11). The vco runs took 27 to 29 minutes, their sweeps 22 to 24 of them
against the sweep's 25-minute limit. The model run at ss_hot took 28.7 minutes, with 786 s for the coupled halves and
786 s for the mode switch run, and the runs at tt and ff_cold reached the bench's 30-minute limit in their mode
switch runs. Commit c259778 then read vmid alone in a 6 s run of the pump deck, so that the pump sweep could run
beside the coupled halves, and read the direct curves of the bands other than the lock band beside the mode switch
run, keeping the lock band's after the switch back.

A second clean-clone run, of commit c259778, which also searched the vco bench's peak detector thresholds beside its
sweep, was stopped 31 minutes in. The five extra processes raised the load average to 13 or 14, every vco sweep ran
over its 25-minute limit, and the model's coupled halves took 1058 to 1136 s. The threshold searches went back after
the sweep.

The clean-clone run of commit 192e98c (2026-12-25, 09:20 UTC on, empty HOME, nothing else on the machine) ran at a
load average of 12 to 14 while the vco and model runs shared the workers, since the model runs held three ngspice
processes each. Every vco sweep again ran over its 25-minute limit, the model's coupled halves took 970 to 1011 s, and
the model runs at tt, ss_hot and ff_cold reached the bench's 30-minute limit in their mode switch stage, while the one
at ff_hot took 27.4 minutes. The loop runs started 56 to 60 minutes into the run, their fit took about 9.5 minutes,
and their first whole-loop runs and probes were still running after 13 minutes when the run was stopped, 80 minutes
in, without a verdict. Since the arrangement of commit 615a9c5 did better in both benches, the model bench went back
to it.

## Machine speed

The machine ran slower on 2026-12-25 than on 2026-12-24. The vco bench of commit 7d341a0 (661 ns sweep, no KLU) took
6.9 to 7.5 minutes a corner in that commit's clean-clone run of 2026-12-24 with every core busy. The same bench on the
same netlists took 14.4 minutes at tt on 2026-12-25 with one to three other runs on the machine, its sweep alone 9.6
minutes. The machine reported no steal time. The pytest suite took 119 s in the CI run of commit 9a8dce9 and 96 s
here on 2026-12-25 with three other runs beside it, so the CI machine of that run was likely as slow.

## Second changes

- The oscillator sweep reads every band end settled, so the band_ends bench is gone. The direct part ends in band 6,
  coupled mode reads the bottoms of bands 6, 4, 5 and 7, sweeps band 7 up, reads the tops down to band 0, sweeps
  band 0 down and reads the bottoms of bands 1, 3 and 2. A band change is held 32, 40 or 120 ns by its highest bit and
  a vctrl step onto an end of the range 120 ns, the band_ends holds, and bit 2 switches once. The sweep is 1229 ns,
  against 941 ns for the sweep and 986 ns for the band ends before. The bench's limit is the sum of the two benches'
  limits, 60 minutes, and the sweep's own 50 minutes.
- The direct part's order never lets bit 2 fall. With band 0 read 15 ns after bit 2 fell (bank switched in), its
  direct amplitude was still falling by 18% over the read at tt, so the read counted as not oscillating.
- The isf bench estimates coupled mode only. Direct mode, which no row judges, runs in `make isf-direct`.
- A whole-loop run that may be made again stops half a period after the fb edge of its last pump-off edge, and ends
  there when its phase error has moved by more than 12 ps since the reference was placed, twice the drift target over
  those twelve periods. It then costs what a probe costs (174 of 242 ns). The last run allowed is never cut.
- The model bench reads vmid in a short run, so that the divider delay and the pump sweep run beside the coupled
  halves, and reads the direct curves of the bands other than the lock band in a run beside the mode switch run, the
  arrangement of commit c259778. The divider delay run holds 10 fb periods instead of 16.

## Runs of the second changes

`signoff sim` on the tree of commit 5f850e3 with these changes, 2026-12-25, extracted core and schematic blocks, with
2 to 10 other ngspice runs on the machine.

The vco bench at the five corners, side by side with two loop runs and an isf run, took 27.7 to 30.2 minutes a
corner, its sweep 22 to 25 of them. Its band ends agree with the band_ends bench's settled reads within 1.8 MHz and its
least overlap within 0.14 points (note on band ends read after a vctrl step). The other oscillator figures moved little:
coupled_amp_margin 1.446, 0.930, 1.690, 1.506 and 0.865 at tt, ss_hot, ff_cold, ss_cold and ff_hot, kvco_b7_mhz_v 305.3
at tt, direct_start_margin 1.50 at ff_hot against 1.52.

The model bench at tt took 18.9 minutes (42.0 processor-minutes) and printed bw_low_mhz 1.3621, bw_high_mhz 2.949,
pm_deg 68.25, relock_us 2.349, ref_spur_dbc -74.04 and jitter_ps 0.690, the figures of the arrangement of commit
615a9c5 to their printed digits, with the mode step at +2.25 and -2.39 MHz against the curves' difference. The divider
delay run read 405.79 ps over 10 periods against 405.81 ps over 16, in 106 s against 168 s.

The loop bench at tt took 33.2 minutes. Its first whole-loop run read 3.9 ps of drift at the stop and ran on, so the
typical point took one run and printed drift_ps -3.81, correction 0.3687 (0.3686 before), settle_error_ps 3.43,
step_error_pct 10.24 (10.25) and power_mw 28.04. An earlier ff_hot run stopped its runs at a fixed time instead. There
the first typical run, 2.25 MHz fast, read -38.4 ps at its stop and ended after 172 of 242 ns, and the run at the
moved vctrl held 0.84 ps of drift, as before. At the second point the fixed stop fell after the next reference edge,
so a run in lock read one period of drift and was cut, and the bench was stopped. The deck now stops 12.5 periods
after the fb edge measured at the capture, between the last pump-off fb edge and the next reference edge.

The isf bench with direct mode (`make isf-direct`, one corner after another at a load average of 8 to 9) took 8.8 to
12.4 minutes a corner, 3.5 to 5.9 of them in direct mode, which the sign-off now leaves out.

The clean-clone run of `.ci/run` of commit d39d785 (2026-12-25, 14:13 to 16:05 UTC, empty HOME, nothing else on the
machine) took 112 minutes. armswing ended SIGNOFF FAIL on time-outs alone, vco_core SIGNOFF PASS. The vco and model
runs started together, the first three model runs took 26.3 to 29.2 minutes against their 30 and the vco runs 37 to 40
against 60. The loop benches started 51 to 65 minutes in and took 40 to 48 minutes, three of them cutting their first
typical run (ss_hot at -25.3 ps, ff_hot at -35.8 ps) and ff_cold running on with 9.7 ps, under the cut, before its
recalibration. While they ran with three ngspice processes each (load average 11 to 13), the divider bench ran over its
18 minutes at four corners in its third sine-fed run, and the cp bench and the spe run without mismatch, which carries
the skew sweep, over their 3 minutes at all five. On 2026-12-24 the same three benches took 6.6 to 8.9, 1.1 to 1.5 and
about 2 minutes. Every row that was measured is met or in `signoff/pending`. model_agreement reads 18.3% at ff_cold,
against its 20%, set by the time-stepped model at the second lock point (12.8% at the typical point).

## Third changes

- The model bench starts its mode switch run, the other bands' direct reads and its noise runs beside the coupled
  reads, at the lock point and bands that the corner's block set gives, and makes them again only where the reads'
  plan departs from it (doc/model.md). At tt it took 4.3 minutes alone against 6.4, and printed every figure as before
  but jitter_ps, 0.6898 against 0.6903 ps, from the ISF estimate at 0.753 instead of 0.755 V.
- The skew sweep left the spe bench for a bench of its own, pfd_gain (note on the spe bench time), because one
  `minutes` key covers every mismatch sample and the run without mismatch carried about four samples' work.
- The cp bench's own DC sweeps go straight to gmin stepping, and its enable and pulse runs take an 80 ps step limit
  with tight tolerances (note on the cp bench time). About half the Newton iterations at tt.
- The divider search's sine runs take 16 steps an input cycle instead of 32, a quarter of the bench (note on the
  divider bench time).

A first version read the block set's lock point off its seven-point curves, 16 mV from the reads' five-point lock at
tt, and its list of bands left out band 4, which 5.0 GHz reaches only at the edge of its selection range. Both made
the runs again at tt. The block set's curves are now taken at the bench's own vctrl values, and its list takes in
every band within 10 MHz of a selection range.

## Runs of the third changes

The clean-clone run of `.ci/run` of commit 4cf28ab (2026-12-25, 19:55 to 20:48 UTC, empty HOME, nothing else on the
machine) took 53 minutes and ended SIGNOFF OPEN for armswing and SIGNOFF PASS for vco_core. Every bench finished
inside its time-out (README, Run times). With the model bench's six processes the load average reached 23 while the
vco and model runs shared the machine, and the model runs at tt, ss_hot and ff_cold still took 10.8 to 12.1 minutes.
The loop benches started 25 to 28 minutes in, against 51 to 65 in the run of commit d39d785, and took 21 to 23
minutes. At ss_cold the block set put the lock point at 0.776 V and the reads at 0.752 V, so that corner made its
mode switch and noise runs again.

The machine ran faster than in the run of commit d39d785: the vco bench, whose work did not change, took 21 minutes a
corner against 37 to 40. At that ratio the run of commit 4cf28ab would take about 95 minutes on the slower machine,
over the 90-minute bound, with the model bench near 22 of its 30 minutes and the cp bench near 2.6 of its 3.

## What is left

Runs side by side inside a bench move the machine's time from one bench to another once the sign-off's eight workers
fill it, and they shorten the run only where they let a long bench start or end sooner. The loop benches set the end
of the run, so the way to the 30-minute aim is less simulation in the whole-loop runs (about 8 minutes each alone on
the slower machine, three or four a corner) and in the oscillator staircases of the vco, model and loop benches. The
prescaler costs about 40% of a staircase's processor time (note on the model bench time), so a staircase deck with the
prescaler replaced by its measured input load, checked against the full deck at every corner, is the largest single
cut left.
