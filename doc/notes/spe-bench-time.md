# spe bench time

A run of the spe bench, with or without mismatch, holds four transients: zero skew at the three vctrl points and 400
ps of skew at vmid for the pump current. At commit c291d26 each ran 5.5 reference cycles with a 10 ps step limit,
and one mismatch sample took 24.6 and 26.8 s of ngspice time at tt (samples 3 and 7). The CI run of commit d0e9078
recorded up to 0.8 minute a sample, against a budget of 0.5.

## Changes

- trtol is 0.3 instead of the default 7. The truncation error then sets short time steps on the pump pulses, where
  the charge is made, and the step limit can rise to 80 ps in the quiet part of the cycle.
- The runs settle for 2 reference cycles instead of 3 before the 2 that are measured.

The run without mismatch also runs the skew sweep of the note on the PFD and pump gain near zero skew, about 50 s of
ngspice time at tt. It uses trtol 0.3 with a 40 ps step limit, because 80 ps moved the gains of its steps by up to
0.015.

## Comparison

Without mismatch at tt, on hand-edited copies of the deck of commit c291d26. The times are wall times of one ngspice
run while other work shared the machine (load average about 9), so they compare only roughly. The errors are
spe_low_ps, spe_mid_ps and spe_high_ps.

| Settings | Time (s) | icp_ua | Errors (ps) |
|---|---|---|---|
| 10 ps limit, 3 settling cycles (before) | 27.7 | 135.91 | 4.37, -5.82, -8.99 |
| 5 ps limit | 54.7 | 136.04 | 4.32, -5.74, -9.01 |
| 20 ps limit | 18.4 | 135.85 | 4.35, -6.60, -9.98 |
| 40 ps limit | 17.8 | 137.68 | -1.57, -11.53, -8.35 |
| trtol 0.3, 40 ps limit | 19.4 | 136.07 | 4.23, -5.75, -8.93 |
| trtol 0.3, 80 ps limit | 17.2 | 136.07 | 4.22, -5.74, -8.93 |
| trtol 0.3, 40 ps limit, 2 settling cycles | 16.8 | 137.71 | 4.23, -5.66, -8.82 |

Without trtol a limit above 10 ps moves the errors by up to 6 ps. With trtol 0.3 the errors stay within 0.2 ps of
the 5 ps run. Two settling cycles move them by 0.1 ps and raise icp_ua by 1.2%, because the 400 ps run is still
drifting by 1 to 2% a cycle, which scales an error of 30 ps by 0.4 ps.

The bench of commit 045267c (trtol 0.3, an 80 ps limit, 2 settling cycles) was then run with the ten mismatch
samples at the five corners, on the schematic, on 2026-12-24. At tt every error of every sample lies within 0.48 ps
of the bench of commit c291d26 run here with the same seeds, and icp_ua reads 1.2 to 1.4% higher. The range over the
samples compares with the CI run of commit d0e9078 as follows (spe_ps, with the worst sample in parentheses).

| Corner | CI run of commit d0e9078 (ps) | Commit 045267c (ps) |
|---|---|---|
| tt | 8.575 to 29.8 | 8.354 to 29.50 (7) |
| ss_hot | 8.487 to 34.96 | 8.025 to 34.91 (2) |
| ff_cold | 8.073 to 26.28 | 7.656 to 25.96 (7) |
| ss_cold | 4.906 to 34.31 | 5.496 to 33.92 (7) |
| ff_hot | 6.476 to 39.25 | 6.357 to 38.61 (2) |

## Time

One mismatch sample at tt now takes 14.0 and 14.3 s of ngspice time (samples 3 and 7), against 22.9 to 26.8 s at
commit c291d26 on the same decks, a cut of about 40%. The run without mismatch adds the skew sweep (49.7 s) and the
cp sweep for the DC current (1.4 s), about 1.1 minutes in all at tt.

The whole bench, one job at a time, took the following times on this machine on 2026-12-24, with other work sharing
it (load average 5 to 9).

| Corner | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Run without mismatch and 10 samples | 3.8 min | 3.8 min | 4.3 min | 4.7 min | 3.8 min |

That is 20.4 bench-minutes at five corners, or about 0.26 to 0.35 minute a sample once the run without mismatch is
taken out. The CI run of commit d0e9078 recorded up to 0.8 minute a sample for a deck that takes 23 to 27 s of
ngspice time at tt here. At the same ratio a sample would take up to about 0.45 minute there, and the run without
mismatch up to about 2.1 minutes, within the 3 minutes that the bench's minutes allow a run but with little margin.

## Skew sweep as a bench of its own

In the clean-clone CI run of commit d39d785 (2026-12-25) the run without mismatch went over its 3 minutes at all five
corners, while the loop benches held three ngspice processes each. One `minutes` key covers every run of a bench, and
the run without mismatch carried the skew sweep, about four times a sample's work. The sweep is now the pfd_gain bench
(`armswing.benches.spe --sweep`), which prints small_skew_gain and its parts, and the spe bench runs the four
transients alone with or without mismatch. Its minutes are 5, three times the sweep's time at the load of the
sign-off on the faster machine of 2026-12-24 (about 1.5 minutes).

`signoff sim` at tt on the tree of commit 9ad0d95 with this change (schematic, 2026-12-25, two to four other
benches on the machine): the pfd_gain bench took 64 s and printed small_skew_gain 0.72597, with 0.72597, 1.0449 and
0.99546 at the three vctrl points, the figures of the spe bench before the split to every digit.
