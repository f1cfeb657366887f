# Run time of the loop bench

The loop bench took 24.9 to 27.5 minutes a corner in the clean-clone run of commit 138c78c, and 46 to 54 minutes at tt on
this machine at commit bb825ff. Nearly all of that time is transistor simulation at a 4 ps step, and every stage runs in
series:

| Stage | Simulated | Before | After |
|---|---|---|---|
| middle frequencies of all eight bands | oscillator bench, 221 ns | 4.7, 6.3 min | merged into the band search |
| tuning curve of the band, 7 points | oscillator bench, 147 ns | 2.7, 3.3 min | |
| band search, one run at tt | oscillator bench, 211 ns | | 4.2, 5.0 min |
| settled oscillator run | oscillator bench, 214 ns before, 164 ns after | 4.2, 5.3 min | 3.6, 3.4 min |
| pump sweep, gate load, filter values | DC and AC | 0.4, 0.4 min | 0.3, 0.3 min |
| divider delay | divider, sine-fed | 2.1, 2.6 min | 2.5, 2.2 min |
| settling run | behavioural oscillator, 3 µs | 11.4, 13.8 min | 8.3, 7.1 min |
| pump-off run | whole loop, 233 ns before, 183 ns after | 9.9, 10.9 min | 4.9, 5.8 min |
| pump-on run | whole loop, 233 ns before, 183 ns after | 10.6, 10.7 min | 6.6, 6.4 min |
| whole bench | | 46.1, 53.5 min | 30.7, 30.3 min |

Each column holds two runs of `signoff sim signoff/armswing.toml loop --corner tt` on 2026-12-23, with the extracted
core and the other blocks as schematics: before at commit bb825ff, after at commit 462a446. Other simulations shared the
machine (load average 2 to 9) in every run except the first after run (load average 1), and a trial whole-loop run
shared it with the first before run's pump-off run. Single stages therefore compare only roughly. The
two runs of each column gave the same figures.

## Changes

- The band search reads the tuning points of one band and the middle points of its two neighbours in one oscillator
  run, starting at band 4. The middle frequencies rise with the band code, so a band nearer 5.0 GHz than both
  neighbours is the nearest of all, and another run is needed only when a neighbour is nearer. The tuning points come
  first in the run, so that they are read exactly as in the run of their own before (identical at tt). The
  neighbours' reads follow a vctrl step of 0.55 V and read up to 14 MHz high (band 3 at 4.964 GHz against 4.950 GHz), which
  can move the choice only for a target within about 7 MHz of the midpoint between two bands.
- The judged cycles begin at 100 ns instead of 150 ns, in the pump-off and pump-on runs and in the settled oscillator run
  that fits them. In a pump-off run from zero at tt the oscillator frequency moves by 0.5 MHz over the judged cycles from
  100 ns, against 0.2 MHz from 150 ns, and the amplitude has settled within 0.1%. The frequency is not fully settled, so the
  pump-off error now bends by about 1.5 ps in the middle of the judged cycles, which the model does not have.
- The settling run and the whole-loop runs use the KLU solver. On 60 ns of the whole loop it gave the same fb edges
  within 1 fs and halved the factor and solve time (16 s and 5 s against 33 s and 12 s of 200 s). Device evaluation
  takes three quarters of the time, so the whole gain is about 10%.
- The settling run's longest step is 50 ps instead of 20 ps, which cuts its time points from 192,000 to 122,000.

Two changes were tried and dropped. The default reltol in the settling run moved the static phase error at its end from
4.3 ps to 0.2 ps, so the run keeps reltol = 1e-4. A settling run shorter than 3 µs reads the slow tail of the filter
zero (time constant about 0.7 µs) rather than the settled error: from the same run cut at 1.5, 1.8 and 2.0 µs,
settle_error_ps reads 4.4, 0.8 and 1.5 ps against 4.3 ps at 3 µs, and the error still moves by 0.1 ps a cycle at 1.5 µs.

## Figures at tt

| Figure | Before (bb825ff) | After (462a446) | Limit |
|---|---|---|---|
| lock_band | 4 | 4 | |
| settle_error_ps | 4.343 | 4.507 | at most 30 |
| settle_final_ps | 4.343 | 4.507 | |
| fit_offset_mhz | 0.138 | -0.015 | |
| calibrations | 0 | 0 | |
| lock_vctrl_v | 0.7882 | 0.7891 | |
| drift_ps | -1.707 | 0.280 | within 12.5 |
| preset_error_ps | 250.52 | 250.49 | |
| final_error_ps | 168.76 | 170.42 | |
| correction | 0.3195 | 0.3208 | at least 0.1 |
| step_error_pct, share of the correction | 5.21 | 7.38 | at most 20 |
| divide_ratio | 32 (all ten) | 32 (all ten) | exactly 32 |
| power_mw | 26.410 | 26.403 | at most 36 |

The before run printed step_error_pct as a share of the whole step (1.66%). The share of the correction in the table is
computed from the errors that run left in its summary. The 50 ps step moves settle_error_ps by 0.16 ps against a margin
of 25.7 ps. The 100 ns start moves drift_ps by 2.0 ps against a margin of 10.8 ps and step_error_pct by 2.2 points
against a margin of 14.8. The largest model difference grows from 4.2 to 5.9 ps, nearly all of it the bend of the
pump-off error.

## What is left

The bench is still four times the 8 minutes a corner that was aimed at. Two whole-loop runs of 183 ns take 11.5 minutes,
the settling run 8.3 and the oscillator and divider runs of the fit 10.3. Whether the band search needs a second run at
the other corners shows only in runs there.
