# Run time of the loop bench

The loop bench runs its stages in series, one ngspice process at a time, and nearly all of its time is transistor
simulation. The figures below are from `signoff sim signoff/armswing.toml loop --corner tt` on 2026-12-23 with the
extracted core and the other blocks as schematics, while other simulations shared the machine (load average 5 to 8, and
3.6 to 5 in the f60843f run). Stage times are read from the times at which each run wrote its deck and its results, so
they compare only roughly.

| Stage | Simulated | 5987dfe | 04fb4e7 | be2a77c | f60843f |
|---|---|---|---|---|---|
| band search | oscillator bench, one run a band tried | 4.8 min, two runs | 4.6 min, two runs | 2.5 min, one run | 2.3 min, one run |
| settled oscillator run | oscillator bench, 164 ns | 2.1 min | 2.2 min | 2.0 min | 2.1 min |
| pump sweep, gate load | DC and AC | 0.2 min | 0.3 min | 0.2 min | 0.2 min |
| divider delay, filter values | divider, sine-fed | 1.5 min | 1.6 min | 1.6 min | 1.5 min |
| settling run | behavioural oscillator, 3 µs | 5.1 min | 3.8 min | 4.2 min | 3.8 min |
| pump-off run | whole loop, 183 ns | 4.1 min | | | |
| pump-on run | whole loop, 183 ns | 3.2 min | | | |
| whole-loop run | whole loop, 249 ns | | 4.8 min | 4.2 min | 3.9 min |
| whole bench | | 21.1 min | 17.5 min | 14.7 min | 13.8 min |

Earlier runs of commits bb825ff and 462a446 on the schematic core took 46 to 54 and 30 to 31 minutes at tt.

## Changes

- One whole-loop run holds both sets of judged cycles. The deck stops one period before the judged cycles begin
  (100 ns), moves the reference so that it leads the last fb edge by the 250 ps preset, sets the pump enable and
  resumes. The ten pump-off cycles start two periods after that fb edge and the ten pump-on cycles follow at once, with
  the pump enabled half a period before the first of them. This replaces two runs of 183 ns with one of 249 ns, and the
  two runs no longer need the same time steps up to the enable (note Transistor loop runs that started in different
  divider states). A run whose first pump-off error misses the preset by more than 25 ps is refused.
- The band search starts at band 6, the band that locks 5.0 GHz at tt with the resized core. At tt 5.0 GHz lies almost
  midway between the middle frequencies of bands 5 and 6 (4.944 and 5.056 GHz), so reads from different runs swapped
  the nearer of the two and cost a second run in 04fb4e7. A neighbour nearer by 14 MHz or less, the largest error of a
  neighbour's read seen so far, no longer moves the search from a band whose tuning curve spans the target.
- The settling run's longest step is 200 ps instead of 50 ps, chosen from the comparison below.

## Settling run step

The settling run deck of the 5987dfe run at tt was rerun on its own with other longest steps and the same reltol = 1e-4.
The difference is the largest change of the phase error of any cycle against the 50 ps run.

| Longest step | Time points | Run time | settle_error_ps | settle_final_ps | Difference |
|---|---|---|---|---|---|
| 50 ps (in the bench) | 122,828 | 5.1 min | 0.754 | 0.741 | |
| 100 ps | 101,253 | 3.8 min | 0.717 | 0.666 | 0.28 ps |
| 200 ps | 90,272 | 4.1 min | 0.727 | 0.727 | 0.28 ps |
| 500 ps | 84,523 | 3.4 min | 0.827 | 0.827 | 0.27 ps |

The 100 ps and 500 ps runs ran at the same time, so their run times are not comparable with the others. Every step moves
the trajectory by less than 0.3 ps, which is the spread of the solver at this reltol, and moves settle_error_ps by less
than 0.1 ps against its 30 ps limit. Above 200 ps the time points barely fall, because the pump and PFD edges set most
of them, so 200 ps was kept.

Two looser tolerances were tried with the 200 ps step and dropped. reltol = 3e-4 cut the run to 61,027 points and 2.7
minutes, but moved the trajectory by up to 1.2 ps and settle_error_ps from 0.754 to 0.244 ps. reltol = 1e-3 cut it to
41,282 points and 1.7 minutes, and moved the trajectory by up to 10.1 ps and settle_error_ps to 6.17 ps. Either would
read the solver rather than the static error, so the run keeps reltol = 1e-4.

## Whole-loop run against the two runs

The single run was tried on its own at the lock voltage of the 5987dfe run (0.53961 V, band 6), with the pump-on cycles
one period later than in the committed deck, and then in the bench at 04fb4e7.

| Figure | Two runs, 5987dfe | Single run, trial | Single run, 04fb4e7 | Limit |
|---|---|---|---|---|
| lock_vctrl_v | 0.53961 | 0.53961 | 0.53982 | |
| fit_offset_mhz | -0.079 | -0.080 | -0.054 | |
| drift_ps | 1.029 | 1.041 | 0.711 | within 12.5 |
| preset_error_ps | 250.44 | 251.39 | 251.51 | |
| final_error_ps | 194.97 | 193.01 | 192.94 | |
| correction | 0.2256 | 0.2364 | 0.2357 | at least 0.1 |
| step_error_pct | 19.62 | | 15.29 | at most 20 |
| settle_error_ps | 0.754 | | 0.709 | at most 30 |
| divide_ratio | 32 (all ten) | | 32 (all ten) | exactly 32 |
| power_mw | 27.210 | | 27.213 | at most 36 |
| run time | 7.3 min | 4.8 min | 4.8 min | |

The runs of be2a77c and f60843f printed the same figures to every printed digit as the run of 04fb4e7, because its one
band search run read band 6 as the first run of 04fb4e7 had. The summary of the 04fb4e7 run names be2a77c and that of
the 5987dfe run names 5987dfe-dirty, because the bench read the revision at its end, after the tree had changed. It now
reads it at its start.

The pump-off cycles are the same as in the pump-off run of before, to 0.02 ps of drift. The pump-on cycles now start
about 77 ns later, on a more settled oscillator, and the first pump-on error carries the pump-off drift of the 13
periods since the reference was placed. The loop removes 1 point more of the step, and the largest model difference
falls from 11.1 to 9.1 ps, so step_error_pct falls from 19.6% to 15.3%. The model's margin at tt was thin before this
change and is still the matter of the model repair. The trial's step_error_pct was not computed.

## Five corners and the second lock point

Issue 14 sets the loop bench a budget of 15 minutes a corner and adds a second whole-loop lock point. The stages of the
CI run of commit d0e9078 (2026-12-24, eight benches sharing 8 cores) were read from the times of its run folders:

| Stage | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| band search | 4.5 min, two runs | 2.4 min | 5.4 min, two runs | 5.2 min, two runs | 2.2 min |
| settled oscillator run | 1.6 min | 1.9 min | 1.6 min | 1.6 min | 1.6 min |
| pump sweep and gate load | 0.2 min | 0.2 min | 0.3 min | 0.2 min | 0.2 min |
| divider delay and filter values | 1.5 min | 1.7 min | 2.4 min | 2.0 min | 2.1 min |
| settling run, 3 µs | 5.2 min | 4.6 min | 4.8 min | 5.4 min | 4.1 min |
| whole-loop runs | 5.4 min, one | 11.1 min, two | 11.5 min, two | 5.8 min, one | 11.2 min, two |
| whole bench | 18.4 min | 21.9 min | 26.0 min | 20.2 min | 21.3 min |

A whole-loop run at the second point costs 5.4 to 5.9 minutes at that load, and each recalibration as much again. With
the second point and nothing else changed, the projection was 23.8 to 31.7 minutes a corner without a recalibration
there and 34.6 to 43.2 minutes with two.

Three stages were cut, each checked against the figures it feeds:

- The band search starts at the band that the corner's block set puts nearest 5.0 GHz at the middle tuning point. On
  the block sets of the third resize this is the band that the CI run's search ended on at all five corners (5, 6, 3,
  2 and 6), so the second search run of tt, ff_cold and ss_cold (2.2 to 2.5 minutes) is gone. Every run below took
  one search run.
- The divider delay is read from the whole-loop run, by the divider bench's own rule, instead of a sine-fed divider
  run (1.5 to 2.4 minutes). It read 388.60 ps at tt, 473.19 ps at ss_hot and 372.19 ps at ff_hot, against 388.67,
  474.26 and 373.43 ps from the sine-fed runs of the CI run. Only the two models use it, since it cancels out of the
  settling run.
- The settling run is cut from 3 to 2 µs, which saves a third of its time. The CI run's settling records, cut at
  2 µs, give the figures below. The error is still creeping toward the static error at 3 µs, so the shorter run reads
  up to 2.3 ps less, against the 30 ps limit.

| Corner | settle_error_ps, 3 µs | 2.5 µs | 2 µs |
|---|---|---|---|
| tt | 3.54 | 3.11 | 2.00 |
| ss_hot | 7.10 | 6.37 | 5.05 |
| ff_cold | 9.51 | 9.34 | 8.58 |
| ss_cold | 7.17 | 7.11 | 6.40 |
| ff_hot | 1.26 | 0.34 | 1.77 |

At tt with the trimmed code 11, the 3 µs run of the first trial read 2.94 ps and the 2 µs run 0.62 ps.

The settled oscillator run became a staircase of the same deck that holds the typical point for the same 164 ns and
then the second point for 64 ns, which costs about a third more. Its read at the second point, moved by what the typical
point needed beyond the fitted curve, placed the second point 0.76 MHz slow at tt, where the fitted curve moved by the
typical point's calibration alone had placed it 1.51 MHz slow. Reads of the oscillator bench at one vctrl differ by 2
to 4 MHz with the history of the run, so the second point still took a recalibration at every corner run.

The runs below were made with `signoff sim` at one corner each, two at a time, while other helpers' simulations kept
the load average at 8 to 11. The three runs are of the tree of commit 2e7ead4 (2026-12-24). A first ff_hot run, which
placed the second point on the typical point's calibrated curve as the tt trial did, took 30.5 minutes with the same
five whole-loop runs, its second point 4.5 MHz off at the first run against 3.5 MHz here.

| Stage | tt | ss_hot | ff_hot |
|---|---|---|---|
| band search | 2.3 min, one run | 2.8 min, one run | 2.3 min, one run |
| settled staircase, both points | 2.4 min | 2.1 min | 2.1 min |
| typical point, whole-loop runs | 6.5 min, one | 9.9 min, two | 8.8 min, two |
| settling run, 2 µs | 2.8 min | 2.3 min | 1.9 min |
| second point, whole-loop runs | 8.1 min, two | 6.8 min, two | 11.2 min, three |
| whole bench | 22.3 min | 24.1 min | 26.5 min |

A run of the unchanged bench (commit c291d26) at tt under the same load took 14.0 minutes up to the end of its
settling run (two search runs 4.7 minutes, settled run 2.2, divider 2.4, settling run 4.5) and then stopped, because
its whole-loop deck was edited while it ran. The CI run above stands for the bench before the changes. Commit 350a2d2
changed only how the linear model's response is computed, which takes well under a second. Its runs took 18.2 minutes at tt,
22.1 at ss_hot and 26.6 at ff_hot, with the same whole-loop runs as above.

Projected from the CI stage times, with the cuts and the staircase and the typical point's recalibrations as in that
run, the bench takes 24.4 to 31.5 minutes a corner with one recalibration at the second point and 29.8 to 37.2 minutes
with two, which is 1.6 to 2.5 times the budget. Without a recalibration there it would take 18.9 to 25.7 minutes. The
bench stays over its budget.

## What is left

The whole-loop runs are 60 to 75% of the bench, and every recalibration costs a whole run, because the run cannot be
resumed with another vctrl. The pump-off cycles at the second point could end the first run early (about a quarter of
it) where a recalibration is all but certain, and a preset of the oscillator's slow nodes from the settled staircase
(the plan's VCO-only run) could shorten the 100 ns start. Neither was tried. The settled oscillator run stays, because
it moved the typical point's curve by 0.62 MHz at tt in f60843f, which over the judged cycles is about 8 ps of drift.

The second point is now held by the reference after a probe, and it runs beside the typical point with the settling
run (note CI run past its time limit).
