# Band search reads of a tank that did not start

In the CI run of commit 5987dfe the loop bench failed at ss_cold with "the middle frequencies of bands [2, 3, 4, 5] do
not rise with the band code: [5.277e9 3.911e9 5.122e9 5.221e9]". The same failure was reproduced with
`signoff sim signoff/armswing.toml loop --corner ss_cold` on that commit (2026-12-23, extracted core, the other blocks as
schematics). It took 4 minutes.

## Cause

At ss_cold the extracted core does not start in coupled mode in bands 2 to 4, as the layout note on the resized core
found for band 0 at both slow corners. Every band search run starts from a kick, and the kick decays. The differential
swing of the two runs, read over 5 ns bins, was:

| Run | Points | Swing | Frequencies read |
|---|---|---|---|
| first | band 3 middle, band 4 tuning points, band 5 middle | 8 mV after the kick, 1.5 mV at 45 ns, rising slowly to 80 mV at 200 ns | 5.03 GHz, 5.02 to 5.20 GHz, 5.22 GHz |
| second | band 2 middle, band 3 tuning points | 8 mV after the kick, 0.4 mV at 40 ns, 0.2 mV from 55 ns on | 5.28 GHz, 3.91 GHz |

The zero crossings of such a residue still give a frequency. In the first run it was the passive tank's ringing, close
enough to pass the order check. In the second run it was no tank frequency at all. The search trusted every read.

## Fix

The oscillator bench now starts every run in direct mode and switches to coupled mode, as the product does, and its
reads refuse a tank that does not oscillate: a read counts only if its amplitude is at least 20 mV and holds between the
two halves of its window (doc/notes/vco-bench-direct-start.md). The band search uses those reads as they are.

A first fix checked the swing envelope of each band search run against its own peak (under 40% of the peak failed the
run). With the direct-mode start that peak is the direct-mode swing, and on the second resize of the core the check
refused a run at ss_cold whose coupled reads were valid: "the tank swing fell to 340 mV at 260.0 ns, under 40% of its
peak of 1147 mV" (loop bench at ss_cold, commit 885610a, 2026-12-23). It was removed in favour of the reads' own check.
