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

Every band search run now checks the differential tank swing of its own record, over 1 ns bins, before its frequencies
are used. The run fails, naming the run and the time, when any of these holds:

| Condition | Limit |
|---|---|
| the largest swing | under 0.1 V |
| the swing first reaches half its peak | later than 30 ns, before the first read begins |
| the swing after that | under 40% of the peak |

On the tt runs of the same commit the swing was 0.83 V at its peak, at half of it by 4 ns, and never under 0.57 V after
that. Both ss_cold runs above fail the first condition. Too few crossings in a read window already raised an error.

The check fails the whole run rather than one band, because vco.frequencies returns the frequencies alone. A read that
also returned its swing would let the search drop a band with its reason. The oscillator bench is to start its runs
in direct mode and switch to coupled, as the product does, and that is expected to clear the slow corners.
