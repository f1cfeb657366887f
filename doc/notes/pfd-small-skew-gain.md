# PFD and pump gain near zero skew

The spe bench took the pump's gain from 0 and 400 ps of skew only, while the loop sits at 8 to 35 ps in lock. The
pfd_gain bench (`armswing.benches.spe --sweep`) sweeps the fb edge by -50, -20, -10, -5, 0, 5, 10, 20 and 50 ps
against refb_out at the low end, the middle and the high end of the vctrl range. The gain of each step is the change
of net charge per cycle over the change of the measured input skew, divided by the DC pump current at that vctrl (the
mean of the up and dn currents that the cp bench's sweep gives at the same code). small_skew_gain is the least of the
24 steps, and the row pfd_gain_near_zero asks for 0.9 or more at every corner, so that a dead zone or a gain step near
zero fails.

The sweep runs at the pump code that the shipped trim table gives the lock band. The lock band is the band whose
coupled frequency at vmid, in the corner's block set, lies nearest 5.0 GHz, as the model bench picks it. The figure
therefore follows the trim table and the block sets, and is provisional until both are regenerated.

The sweep runs only in the bench's run without mismatch, because its row takes no samples. At each vctrl point one
transient holds each skew for two reference cycles and reads the second. It costs about 50 s of ngspice time at tt,
and the cp sweep for the DC current about 1.5 s.

## Results

Schematic, no mismatch, spe bench of commit 045267c on 2026-12-24. The DC current is the one at vmid.

| Corner | Band | Code | DC current (uA) | Least gain, low end | Middle | High end |
|---|---|---|---|---|---|---|
| tt | 5 | 11 | 122.8 | 0.734 | 1.052 | 1.017 |
| ss_hot | 6 | 10 | 89.2 | 0.812 | 1.027 | 1.021 |
| ff_cold | 3 | 12 | 167.8 | 0.576 | 0.998 | 0.953 |
| ss_cold | 2 | 13 | 162.1 | 0.763 | 1.022 | 1.016 |
| ff_hot | 6 | 10 | 88.6 | 0.799 | 1.057 | 1.016 |

The row is missed at every corner, and always at the low end of the range (0.35 V). The middle and the high end read
0.95 to 1.21 over all their steps. At the low end every step reads under 0.98, on both sides of zero and in the 30
ps outer steps as well, so this is a shortfall of gain over the whole sweep and not a dead zone.

| Corner | -50 to -20 | -20 to -10 | -10 to -5 | -5 to 0 | 0 to 5 | 5 to 10 | 10 to 20 | 20 to 50 ps |
|---|---|---|---|---|---|---|---|---|
| tt | 0.893 | 0.765 | 0.734 | 0.750 | 0.779 | 0.780 | 0.817 | 0.770 |
| ss_hot | 0.931 | 0.965 | 0.854 | 0.834 | 0.812 | 0.823 | 0.837 | 0.853 |
| ff_cold | 0.745 | 0.601 | 0.576 | 0.640 | 0.651 | 0.650 | 0.639 | 0.616 |
| ss_cold | 0.781 | 0.763 | 0.804 | 0.931 | 0.846 | 0.819 | 0.826 | 0.771 |
| ff_hot | 0.937 | 0.974 | 0.869 | 0.799 | 0.811 | 0.806 | 0.846 | 0.825 |

## Low end

The cause is not isolated yet. At 0.35 V the DC up and dn currents agree (115.1 and 115.4 uA at tt, code 11), so the
shortfall comes from the pulses. In a tt run that also saved the pump's inner nodes, the extra charge from 20 to 50
ps of skew had reached 1.9 fC at 0.35 V and 2.9 fC at 0.9 V by 1 ns after the reference source's edge, when both
pulses have ended, against 3.5 and 3.7 fC from the DC currents. The rest of the cycle added 0.7 and 1.0 fC as the
pump's nodes settled. Over the -50, 0 and 50 ps cycles of the same run, vdum moved from vcp by -16 to 14 mV at 0.35
V and by -21 to 15 mV at 0.9 V, so the dummy follower's excursion alone does not tell the two points apart. nsrc
stayed at 0.32 to 0.35 V at the low end. The shortfall is largest at ff_cold and smallest at the hot corners, where
the code and the current are lowest.

The pump's output devices and dummy follower change with the fifth DAC bit, so the sweep should be read again on the
new pump before the low end is changed for this row.

## Accuracy of the sweep

These comparisons were run at tt at vmid and code 13 on hand-edited copies of the deck, with the gains taken over
the bench's 136 uA pump figure at 400 ps in place of the DC current. The times are wall times of one ngspice run
while other work shared the machine (load average about 9).

| Runs | Step limit | Gains of the eight steps from -50 to 50 ps | Wall time |
|---|---|---|---|
| one run for each skew | 10 ps | 1.113 1.175 0.997 1.344 1.017 1.351 1.262 1.132 | 50 s |
| one run for each skew | 5 ps | 1.113 1.130 1.160 1.180 1.203 1.210 1.220 1.143 | 85 s |
| one run, each skew held one cycle | 5 ps | 0.894 1.342 1.301 1.165 1.182 1.196 1.174 1.093 | 24 s |
| one run, each skew held two cycles | 5 ps | 1.145 1.122 1.122 1.167 1.195 1.201 1.222 1.149 | 48 s |
| one run, each skew held two cycles | 40 ps, trtol 0.3 | 1.142 1.128 1.138 1.162 1.205 1.196 1.236 1.151 | 16 s |

With a 10 ps step limit the charge of a cycle moves by about 0.1 fC with the place of the fb edge between time
steps, so the 5 ps steps read 1.0 and 1.35 in turn. The first cycle after a skew change still carries about a tenth
of the change of charge (at 0 to -50 ps, -8.91 fC in the first cycle and -9.49 fC in the second, against -9.40 to
-9.46 fC in a run of its own), so the bench reads the second. At 0.35 V at tt, a 5 ps step limit moved the gains by
at most 0.018 and a hold of three cycles by at most 0.03 against the bench's settings. The measured skew steps agree
with the requested ones within 0.4 ps at the five corners, and the bench fails a step that is off by more than 1 ps.
