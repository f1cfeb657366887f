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

## What is left

The bench still takes 13.8 to 14.7 minutes at tt here against the 12 minutes aimed at. The settling run and the whole-loop
run take about 4 minutes each, and the oscillator and divider runs of the fit about 6. The settled oscillator run stays.
It moved the curve by 0.62 MHz at tt, which over the judged cycles is a drift of about 8 ps, more than the 5 ps above
which the whole-loop run is repeated. The divider delay comes from the divider bench's own run. At ss_cold the bench now
fails in its first band search run (2.4 to 2.7 minutes at 04fb4e7 and f60843f), so its time there is not known.