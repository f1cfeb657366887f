# Oscillator bench band ends read after a vctrl step

The oscillator bench read the least band overlap at ff_hot as 24.4% on the third resize of the core, against 30%,
while the model bench's coupled curves of the same core gave 34.7%. The figure was the bench's, not the core's.

## Cause

The sweep took bands 1 to 6 up and down the vctrl range in turn, so one end of each band was read 17 ns after a step
across the whole range (0.35 V to vdd - 0.35 V). A step of that size settles far more slowly than 17 ns. In a scratch
staircase at ff_hot with long holds (extracted core, other cells from their schematics, bench code of commit 06dcd89,
2026-12-25), band 3 read, over 7 ns windows centred at the times given, against its read 190 ns after the step:

| Step | 17 ns | 35 ns | 50 ns | 100 ns |
|---|---|---|---|---|
| vctrl up across the range | -6.3 MHz | -2.4 MHz | -1.5 MHz | -0.4 MHz |
| vctrl down across the range | +9.2 MHz | +3.5 MHz | +2.2 MHz | +0.6 MHz |

In the sweep itself the bottoms of bands 3, 5 and 6, each read 17 ns after a step down, lay 21.5 to 26.5 MHz above
reads of the same points from runs of their own (direct start with vctrl held from time zero, the switch to coupled
mode at 10 ns, the read from 93 to 100 ns). The band changes at the bottom that followed carried 10 to 14 MHz of the
same error. Both made the bands narrower at the bottom, which lowered the overlap, most at ff_hot, where the bands are
narrowest.

Two slower effects came out of the same runs. After the switch to coupled mode the frequency rises for about 300 ns.
In a 1 us run of band 3 at ff_hot it was 6.0 MHz low 90 ns after the switch, 2.7 MHz at 140 ns, 1.1 MHz at 190 ns and
0.2 MHz at 290 ns. The slow node was not separated. A band change settles the slower the higher the bit that
switches. At a fixed vctrl in coupled mode, with each change held 200 ns and read over 7 ns windows centred at the
times given, against the read at 196 ns:

| Band change | tt, at 20 ns | tt, at 50 ns | ff_hot, at 20 ns | ff_hot, at 50 ns | ff_hot, at 100 ns |
|---|---|---|---|---|---|
| bit 0 (6 to 7, 7 to 6) | -0.7, +0.5 MHz | -0.3, +0.2 MHz | -0.8, +0.5 MHz | -0.3, +0.1 MHz | -0.2, +0.1 MHz |
| bit 1 (4 to 6, 6 to 4) | -1.0, +0.3 MHz | -0.1, +0.1 MHz | -2.4, +0.9 MHz | -0.2, +0.1 MHz | -0.2, +0.1 MHz |
| bit 2 (2 to 6, 6 to 2) | -9.4, +0.4 MHz | -1.3, +0.9 MHz | -12.8, +15.3 MHz | -2.2, +1.4 MHz | -0.5, +0.4 MHz |

The 20 and 32 ns holds of a band change therefore left about 10 MHz in a read after a change of bit 2 and up to
3.5 MHz after bit 1.

## Fix

The bench's circuit and the row are unchanged. The sweep now reads no end of bands 1 to 6 after a vctrl step. Band 7
is swept up the range, the tops of bands 5 to 1 are read on the way down to band 0, band 0 is swept down, and the
bottoms not yet read follow, all in Gray order. The switch to coupled mode is held 200 ns instead of 100 ns, and a
band change 25, 32 or 80 ns by the highest bit that switches. The sweep is 941 ns long instead of 661 ns.

A second bench, band_ends, reads both ends of every band once band, mode and vctrl have settled, and its overlap is
the project's row band_overlap_settled (at least 30%, every corner). It holds vctrl from time zero at the bottom of
the range, switches to coupled mode after 10 ns and holds it 200 ns, reads every band in Gray order, steps vctrl once
to the top with a 120 ns hold, and reads every band on the way back. Band changes are held 32, 40 or 120 ns by their
highest bit. The run is 986 ns long.

## Results

`signoff sim` of the vco and band_ends benches at tt and ff_hot, 2026-12-25, on the working tree of this change
(extracted core, every other cell from its schematic). The reads of runs of their own come from the scratch runs
above.

| Figure | tt | ff_hot |
|---|---|---|
| band_overlap_pct, sweep before | 47.7% (CI run of commit d0e9078) | 24.4% |
| band_overlap_pct, runs of their own | not run | 33.9% |
| band_overlap_pct, sweep after | 51.0% | 34.0% |
| band_ends.band_overlap_pct | 50.8% | 33.3% |
| least pair | bands 3 and 4 | bands 3 and 4 |

Every pair overlap of the mended sweep lies within 0.8 points of the band ends. Its ends lie within 0.9 MHz of theirs,
but for the top of band 7 (-1.4 MHz at tt, -2.0 MHz at ff_hot), read 17 ns after the last step of its sweep, and the
bottoms of bands 0 and 1 (+3.7 and +1.3 MHz at tt, +6.3 and +2.4 MHz at ff_hot), read at the end of band 0's
downward sweep and after it. Those three reads move only the overlap of bands 0 and 1 and the coverage ends, the
coverage toward its limits.

A state slower than every hold still moves with the band changes. At ff_hot the runs of their own read 7.4 to
12.0 MHz below the band ends, the gap growing along the band_ends walk, and band 3's ends in band_ends lie 3.2 and
3.7 MHz above a 1 us run of band 3 alone, which held within 0.1 MHz from 400 ns to 1 us. Bits 1 and 2 also switch the
tail slices, and the tail gate filter and the vb mirror filter have time constants near 0.7 us and 2.5 us by their
sizes, but the node was not separated. Its effect on the overlap is under a point: 33.3% from the band ends against
33.9% from the runs of their own.

At the five corners, the mended sweep from the clean-clone run of commit 973a22c (2026-12-25) and at ff_cold from
`signoff sim` on commit 10fd42e, and the band_ends bench from `signoff sim` on the working tree of commit 973a22c
(tt, ff_hot) and on commit 10fd42e (the other three):

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vco.band_overlap_pct | 50.98% | 45.00% | 53.61% | 63.28% | 34.02% |
| band_ends.band_overlap_pct | 50.79% | 44.52% | 53.52% | 63.21% | 33.32% |

The mended sweep moved kvco_b0_mhz_v from 205.4 to 207.1 MHz/V and kvco_b7_mhz_v from 302.2 to 305.0 MHz/V at tt,
against the CI run of commit d0e9078. coupled_amp_margin moved from 1.42 to 1.45 at tt, from 0.83 to 0.87 at ff_hot
and from 0.73 to 0.92 at ss_hot, and stays under 1 at both hot corners. At ff_hot the least coupled amplitude had
been the bottom of band 2, read 32 ns after a change of bit 2, and is now the bottom of band 0. The reads at ss_hot
before the change were not kept, so its move was not traced read by read.

The model bench steps its own staircase with 20 and 32 ns band changes, so the first read of each band in the block
sets carries the same settling after a change of bit 1 or 2. It was not changed here.

## One sweep for both rows

The band_ends bench read every band end a second time at each corner, 986 ns of transient against the sweep's 941 ns,
while the sign-off ran past its time limit (note CI run past its time limit). The sweep now takes its holds instead:
32, 40 or 120 ns after a band change by its highest bit, 120 ns after the vctrl step onto the top of band 7 and onto the
bottom of band 0, and 200 ns after the switch to coupled mode. Its direct part ends in band 6 so that bit 2 switches
once in coupled mode, and never falls in direct mode, where band 0 read 15 ns after bit 2 fell was still losing 18% of
its amplitude over the read. The sweep is 1229 ns, and band_overlap_settled reads its overlap.

`signoff sim` of the vco bench at each corner on the tree of commit 5f850e3 with this sweep (2026-12-25) against the
band_ends bench of the runs above:

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vco.band_overlap_pct, settled sweep | 50.75% | 44.66% | 53.52% | 63.09% | 33.37% |
| band_ends.band_overlap_pct | 50.79% | 44.52% | 53.52% | 63.21% | 33.32% |
| largest difference of a band end | 0.92 MHz | 1.78 MHz | 0.56 MHz | 0.94 MHz | 1.00 MHz |

The tops of bands 4 to 7 differ most, by up to 1.8 MHz, and every other end by 0.7 MHz or less except the bottom of
band 0 at ff_hot (1.0 MHz).

## Run time

On this machine beside three other benches (load average about 4), the vco bench took 18.5 min at tt and 17.8 min at
ff_hot, against 15.1 min at ff_hot before the change at a similar load, and the band_ends bench 14.3 to 17.1 min a
corner. In the clean-clone run of commit 973a22c on the same machine, with every core busy, the vco bench took 22 to
25 min at four corners, and at ff_cold the 941 ns sweep ran over its 20-minute limit, so commit 10fd42e gives the
sweep and the band ends 25 minutes each. The CI run of commit d0e9078 took 7.3 to 7.9 min a corner for the vco bench,
so this machine ran about three times slower under full load.
