# cp bench time

The pump bench runs two ngspice processes from benches/cp.sp. The first holds the supply operating point, the up and
dn sweeps at eight codes (12 vcp points each), the vdum offsets at codes 13 and 25, and the enable run of ten
reference periods after the pump leaves three-state. The second holds the one-sided pulse trains at code 25 at both
ends of the vctrl range. The bench's time-out is 3 minutes a corner, and before this change a tt run beside a second
run took 71 s of processor time. Every figure and time below comes from the schematic, with
`signoff sim signoff/armswing.toml cp` on the uncommitted tree on top of commit 9ad0d95, on 2026-12-25.

## Operating points

Under the `ngbehavior=hsa` that signoff sets, ngspice solves every point of a dc sweep as a new operating point from
the junction start values, not from the point before. With the deck's `optran 1 1 1` each point first tries plain
newton, which fails after 100 iterations at every one of the bench's 200 operating points at tt, ss_cold and ff_hot.
Dynamic gmin stepping then converges, but with its default factor of 10 it retries steps between 1e-5 and 1e-6 S
several times.

The bench's own runs now pass `cp.STEPPING` to the deck, which skips plain newton (`optran 0 1 1`) and steps gmin by
factors of 2. Every point converges to the same solution. The sweep files of the two versions agree within 2e-10
relative at all three corners, and every DC figure prints the same.

The model, loop and spe benches call `cp.sweep()` and `cp.noise()` without a stepping. Their decks differ from the old
ones only by comment lines, one blank line and blocks that they skip, and a `cp.noise()` and a `cp.currents()` run at
tt wrote byte-identical files before and after the change.

## Transients

| Run | Before | After |
|---|---|---|
| Enable run, 68 ns | default tolerances, 4 ps step limit, 17245 points | trtol 0.1, chgtol 0.1 fC, 80 ps step limit, 5578 to 5946 points |
| Pulse run, 52 ns at each end | default tolerances, 10 ps step limit, 5304 points | trtol 0.3, chgtol 1 fC, 80 ps step limit, 1666 to 1857 points |

The tolerances are set inside each run's own block, so the sweeps and the noise run keep the defaults. With the tight
tolerances the truncation error sets short steps on the switch edges, where the charge is made, and a step limit above
80 ps hardly changes the number of points. Both runs now restore the pump code and the switch inputs with alter
instead of alterparam and a reset, which saves a parse of the netlist (about 0.5 s) each time.

The enable run needs tighter tolerances than the pulse run. enable_error_pct compares the first cycles' charge with the
steady one, and its allowance of about 0.025 points is 7 to 10 aC of a 27 to 40 fC cycle. Hand-edited copies of the old
enable run at ss_cold and ff_hot gave the following changes of enable_error_pct against the old bench.

| Enable run settings | Points at ff_hot | Change at ss_cold | Change at ff_hot |
|---|---|---|---|
| default tolerances, 4 ps (before) | 17245 | 0 | 0 |
| trtol 0.3, 40 ps | 2685 | +0.0051 | -0.1035 |
| trtol 0.3, chgtol 1 fC, 80 ps (the pulse run's settings) | 2885 | +0.0302 | -0.0353 |
| trtol 0.1, chgtol 1 fC, 80 ps | 3846 | +0.0025 | -0.0105 |
| trtol 0.1, chgtol 0.1 fC, 80 ps (after) | 5567 | -0.0004 | -0.0041 |
| trtol 0.3, 2 ps (reference) | 34323 | +0.0005 | +0.0024 |

## Figures

A transient figure is held when it moves by less than 2% of its old value, or by less than 0.02 points for a
percentage where that is larger. enable_cycles and the DC figures (icp_*, cp_mismatch_*, dummy_offset_*, cp_idd_ua,
vmid_v) must print exactly as before, and they do at all three corners.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| enable_charge_fc | 34.507 | 34.5051 | 40.0978 | 40.0969 | 26.9133 | 26.9115 |
| enable_error_pct | 1.22816 | 1.23029 | 1.40113 | 1.40187 | 1.24225 | 1.23799 |
| enable_cycles | 1 | 1 | 1 | 1 | 1 | 1 |
| pulse_up_low_pct | -0.157469 | -0.157539 | -1.93645 | -1.94109 | 0.242006 | 0.242861 |
| pulse_up_low_raw_pct | -3.66641 | -3.67113 | -6.82263 | -6.82176 | -1.94295 | -1.93899 |
| pulse_up_low_edge_fc | -9.87139 | -9.88517 | -21.3281 | -21.3259 | -4.09507 | -4.08646 |
| pulse_dn_low_pct | -0.0820045 | -0.0824819 | -0.0848536 | -0.0883871 | -0.562685 | -0.561323 |
| pulse_dn_low_raw_pct | -2.60515 | -2.59133 | -1.59894 | -1.5816 | -3.50182 | -3.4957 |
| pulse_dn_low_edge_fc | 6.9367 | 6.89909 | 4.84035 | 4.78711 | 7.40132 | 7.38702 |
| pulse_up_high_pct | -0.00906993 | -0.0101155 | -0.0910947 | -0.0913052 | 0.0482728 | 0.0468021 |
| pulse_up_high_raw_pct | -3.7828 | -3.77605 | -4.95285 | -4.93851 | -3.54923 | -3.54518 |
| pulse_up_high_edge_fc | -11.0198 | -11.0004 | -16.4988 | -16.4512 | -8.10124 | -8.09132 |
| pulse_dn_high_pct | -0.0311285 | -0.0317025 | 0.0746043 | 0.0760301 | -0.144177 | -0.142327 |
| pulse_dn_high_raw_pct | -1.88805 | -1.87488 | -1.29411 | -1.27202 | -2.58067 | -2.56797 |
| pulse_dn_high_edge_fc | 5.38083 | 5.343 | 4.13538 | 4.06427 | 5.85577 | 5.82599 |
| pulse_error_pct | 0.157469 | 0.157539 | 1.93645 | 1.94109 | 0.562685 | 0.561323 |
| pulse_raw_pct | 3.7828 | 3.77605 | 6.82263 | 6.82176 | 3.54923 | 3.54518 |

The dn edge charges at ss_cold move the most, pulse_dn_high_edge_fc by 1.7% and pulse_dn_high_raw_pct by 0.022
points, within their allowance of 2% and 0.026 points. A hand-edited copy of the old pulse deck with trtol 0.3 and a
2 ps step limit gives 4.066 fC and -1.273% there, so the error lay in the old run's 10 ps steps and the new values are
closer.

## Time

Each ngspice run uses one thread. Processor time on this machine varied by up to a third between runs of the same deck,
and a second simulation beside a run slowed it further, so the iteration counts are the firmer comparison. They come
from the decks that the runs below wrote, rerun one at a time with plain ngspice and signoff's start-up file, with
`rusage all` added before each reset and at the end.

| Newton iterations | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Operating point, sweeps and offsets | 105305 | 55548 | 114481 | 70036 | 67985 | 52657 |
| Enable run | 40223 | 21959 | 40993 | 21724 | 39730 | 20684 |
| Pulse runs | 32110 | 13901 | 32133 | 14940 | 29913 | 12647 |
| Whole bench | 177638 | 91408 | 187607 | 106700 | 137628 | 85988 |
| Share of before | | 51% | | 57% | | 62% |

The same reruns took the following ngspice processor times, in two rounds at a load average of about 2 and 1.

| ngspice processor time | tt | ss_cold | ff_hot |
|---|---|---|---|
| Before | 74.9 s, 66.3 s | 80.7 s, 75.3 s | 53.5 s, 53.7 s |
| After | 38.1 s, 35.8 s | 43.9 s, 46.0 s | 33.7 s, 44.1 s |

The `signoff sim` runs themselves, timed with `/usr/bin/time`, took the following processor time (user and system)
and wall time.

| Run | Beside it | Processor time | Wall time |
|---|---|---|---|
| tt before | the ss_cold run | 71.0 s | 70.9 s |
| ss_cold before | the tt run | 78.5 s | 78.3 s |
| ff_hot before | one ngspice run | 59.7 s | 59.4 s |
| tt after | the ss_cold run | 59.0 s | 58.6 s |
| tt after | nothing of this work | 41.3 s | 40.5 s |
| ss_cold after | the tt run | 47.0 s | 46.7 s |
| ff_hot after | nothing of this work | 40.1 s | 39.2 s |

ff_hot gains least, because its sweeps already took fewer iterations.

## Not run

ss_hot and ff_cold were not run. The model, loop and spe benches were not rerun, and no CI run was made. The 2 ps
references and the table of enable run settings come from hand-edited copies of the old decks, run with plain ngspice.
