# Static phase error with mismatch

The spe bench draws 10 seeded mismatch samples at each corner against a limit of 30 ps. The first cut missed in sample 6 at every corner. In that sample the dn edge arrived about 15 ps late at mid-range from delay mismatch in refbuf and in the PFD output drivers, and at the low end of the vctrl range (0.35 V) the pump added another 24 ps of net up charge, first put down to switch channel charge. Every sample read more positive at the low end than at mid-range, by 4 to 29 ps at tt, so the low end set the worst figure.

## Bench

Since attempt 2 the bench settles for 3 reference cycles and measures 2, with a maximum step of 10 ps. Without mismatch at tt its figures agree with a 5 ps step within 0.2 ps. One sample of one corner takes about 30 s on one core. The same run with more nodes saved moved the low end of one sample by 2.5 ps, so the worst samples carry a numerical spread of that order. Since commit 045267c it settles for 2 cycles, with trtol 0.3 and an 80 ps step limit, which moves no error of the ten tt samples by more than 0.5 ps and takes about 14 s of ngspice time a sample (note on the spe bench time).

## Attempts

The table gives the worst spe_ps over the samples run, with the sample in parentheses. A dash marks a corner that was not run for that attempt. Sample numbers of one row cannot be compared with another row's where devices were added, because the mismatch draws follow the netlist order.

| step | change | samples | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| first cut | | 10 | 36.6 (6) | 44.1 (6) | 31.1 (6) |
| enable fix | pump three-state moved to pass gates on the four switch gates (see pump-enable-recovery.md) | 10 | 38.9 (6) | - | - |
| 1a | refbuf devices 4x wider, PFD output chains (inverters and pass gate) 2x wider | 10 | 31.4 (6) | - | - |
| 1b | as 1a, with half-size dummy switches on vcp (Mupx, Mdnx) driven by the complementary gate of Mup and Mdn | 10 | 30.9 (6) | 39.5 (6) | 26.3 (6) |
| 2 | fb driven as the counters drive it, PFD input stages (see pfd-fb-edge-rate.md), dn steering pair W 8 (see pump-dn-steering-node.md) | 3 | 24.4 (3) | - | - |
| 3 | as 2, flop Q and QB gates W 6, reset delay (see pfd-min-pulse.md), Mucp W 3.5 | 10 | 29.8 (7) | 39.0 (2) | 27.0 (7) |

Attempt 1a moved sample 6 at mid-range from 15.1 to 6.5 ps and at the low end from 38.9 to 31.4 ps. Attempt 1b removed only about 0.5 ps at the low end of sample 6, so the low-end excess does not come mainly from the channel charge of the output switches. Part of the delay mismatch removed by 1a was in the copy of refbuf that drove fb, which the loop does not have.

Attempt 2 takes the bench to the loop's drive. Without mismatch the error is 8.1, 2.2 and 0.9 ps at tt (low, mid and high end), and its spread over the three tt samples is 19 ps at mid-range.

In attempt 3 the wider Q and QB gates cut the spread between samples at mid-range from 19 to 13 ps in the same three tt samples. Mucp W 3.5 (from 4) moves the error by about +3 ps, which centres the samples. Without mismatch the error is 4.9, -6.7 and -9.4 ps at tt, 14.0, -4.2 and -6.7 ps at ss_hot, and -0.3, -6.1 and -9.0 ps at ff_cold. Over 10 samples the standard deviation is 15.6, 8.0 and 9.4 ps at tt, 17.4, 9.2 and 11.4 ps at ss_hot, and 13.9, 6.8 and 7.9 ps at ff_cold. The row is met at tt and ff_cold and missed at ss_hot, where samples 2, 10 and 7 read 39.0, 35.7 and -31.9 ps (schematic, spe bench, commit 799ccb0, 2026-12-22).

## Low end

The low end of the range sets the spread. Its excess over mid-range follows the offset of the dummy node from vcp at 0.35 V, where only the PMOS half of the dummy follower works. In tt sample 2 of attempt 3, vdum stood 21 mV above vcp and the low end read 25.5 ps against 1.5 ps at mid-range (in a run that also saved the follower and replica nodes, where the plain run reads 28.0 ps). In sample 1 the offset was 1.2 mV and the low end read -2.2 ps. That is about 1.3 ps a millivolt.

Five changes were tried with two or three tt samples and not kept:

| change | tried on | result |
|---|---|---|
| DAC and iref mirror units W 2 (L 1) | attempt 2 | worst 22.5 ps against 24.4 ps, sample 2 moved from -6.5 to -15.5 ps at the high end |
| weak devices of the skewed PFD output drivers twice as wide | attempt 2 | error moved by about -25 ps, worst 39.8 ps |
| PFD output chains and pump pass gates twice as wide | attempt 2 | error moved by about +20 ps and the spread grew, worst 41.4 ps |
| follower mirror devices at twice W and L | attempt 3 | sample 2 offset 18.5 mV, low end 22.4 ps |
| follower tails doubled (120 uA each) | attempt 3 | sample 2 offset unchanged at the low end, sample 1 offset -82 mV at the high end |

The offset is therefore not set by the follower's own mirrors or its gain. The next step is to measure the static up and dn difference that the follower carries at the low end in the worst samples, and the replica amplifier's offset there.

## Attempt 4 at five corners

Attempt 4 is the pump of issue 14 (fifth DAC bit, switched boost of the dummy follower), run with the spe bench at commit ac0dcd4 on 2026-12-24 (schematic, 10 samples a corner). The reference row is the CI run of commit d0e9078.

| run | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| CI run of commit d0e9078 | 29.8 | 35.0 | 26.3 | 34.3 | 39.3 (2) |
| attempt 4, worst sample | 36.5 (7) | 39.4 (2) | 32.5 (7) | 42.4 (7) | 45.6 (2) |
| attempt 4 without mismatch, low, mid and high end | 2.3, -11.0, -16.0 | 11.9, -9.9, -12.9 | -2.4, -8.4, -15.0 | -2.3, -2.6, -15.5 | 18.5, 0.6, -3.8 |

The row is missed at every corner. Without mismatch at tt the pump of commit c291d26 read 4.4, -5.8 and -9.0 ps with the same bench. The fifth DAC leg alone moved that to 4.9, -10.1 and -15.6 ps, and the boost with its final enables moved the low end by a further -2.5 ps. The leg adds drain and overlap capacitance on nsrc while icp4 is low, and the dummy node stands 15 mV below vcp at the high end, which would explain a shift of this sign growing toward the high end, but that was not separated. The dummy offset with both switches off is unchanged by the boost (see the table below), so the spread between samples is that of attempt 3.

Dummy offset vdum - vcp with both switches off at code 13, schematic, cp bench without mismatch (before: the cp bench deck of commit ac0dcd4 run by hand on the pump of commit c291d26 with icp4 added as an unused pin, after: the cp bench at commit ac0dcd4, both 2026-12-24):

| corner | before, 0.35 V | after, 0.35 V | before, vdd - 0.35 V | after, vdd - 0.35 V |
|---|---|---|---|---|
| tt | 6.24 mV | 6.24 mV | -15.48 mV | -15.48 mV |
| ss_hot | 7.90 mV | 7.92 mV | -17.36 mV | -17.34 mV |
| ff_cold | 6.04 mV | 6.02 mV | -14.26 mV | -14.30 mV |
| ss_cold | 3.04 mV | 3.04 mV | -22.08 mV | -22.05 mV |
| ff_hot | 9.48 mV | 10.78 mV | -18.23 mV | -18.11 mV |

At ff_hot the low end is 1.3 mV worse than before. Its cause was not found before this attempt was recorded.
