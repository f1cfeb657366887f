# ISF estimate steeper than flicker at low offsets

## Problem

In the phase-noise plot of the clean-clone run of commit 138c78c (model bench, tt) the oscillator's term inside the
loop rises toward low offsets and reaches about -87 dBc/Hz at 10 kHz. A free-running oscillator that rises 30 dB a
decade below its flicker corner would fall toward low offsets there, because the type-II loop suppresses it by 40 dB a
decade below the filter zero (about 200 kHz). The free-running curve must therefore rise faster than 40 dB a decade,
or the loop's shaping or the model's reading of the estimate must be wrong.

## Checks

The three suspects were each checked against the code and a test:

- The loop's shaping, |1 / (1 + G)|^2 in `LinearLoop.phase_noise`, leaves a 1/f^3 oscillator 10 dB a decade lower for
  every decade down and a 1/f^2 oscillator 20 dB a decade lower, between 1 and 10 kHz with the plan's filter. The R1
  term of the same plot rises 20 dB a decade, as a flat vctrl noise behind that shaping must.
- The model bench reads the estimate by interpolating dB against log offset, inside the span of the simulated
  densities. Nothing in the jitter band was extrapolated. The model now reads from 1 kHz to 100 MHz and refuses any
  offset outside that span instead of holding the end value.
- The estimate's sums give 30 dB a decade below the corner and 20 dB a decade above it, for a source that is 1/f below
  a corner and white above it, through the ISF and through the pushing alike.

## Run

isf bench at tt on the extracted core, commit bb825ff, 2026-12-23 (`signoff sim signoff/armswing.toml isf`). The
free-running coupled-mode estimate at band 4, vctrl 0.753 V, in dBc/Hz:

| Offset | Total | Tail through the pushing | ISF groups |
|---|---|---|---|
| 10 kHz | -25.7 | -25.7 | -45.3 |
| 31.6 kHz | -48.4 | -48.6 | -60.6 |
| 100 kHz | -71.0 | -71.8 | -78.3 |
| 316 kHz | -89.6 | -92.6 | -92.7 |
| 1 MHz | -102.2 | -107.8 | -103.6 |
| 3.16 MHz | -113.6 | -119.3 | -115.0 |
| 10 MHz | -125.3 | -129.8 | -127.3 |

Its fall in dB a decade:

| Decade | Total | Tail | ISF groups |
|---|---|---|---|
| 10 to 100 kHz | 45.3 | 46.1 | 33.0 |
| 100 kHz to 1 MHz | 31.3 | 36.0 | 25.3 |
| 1 to 10 MHz | 23.1 | 22.0 | 23.6 |
| 10 to 100 MHz | 21.8 | 20.2 | 23.0 |

The ISF groups follow flicker below a corner near 1 MHz. The tail term falls 46 dB a decade from 10 to 100 kHz, and it
sets the total there.

A .noise run with the contribution of each device, at the first bias point of the coupled-mode noise deck (every net
held, current into the tail node), split the tail node's density:

| Offset | Density (A^2/Hz) | Bias block share | Of it flicker |
|---|---|---|---|
| 1 kHz | 3.86e-16 | 99.9% | 99% |
| 10 kHz | 1.38e-17 | 99.8% | 96% |
| 100 kHz | 3.46e-20 | 90.8% | 77% |
| 1 MHz | 9.01e-22 | 9.8% | 31% |

MN1 of the beta multiplier gives 74 to 77% of it from 1 to 100 kHz, MP1 and MP2 8 to 10% each and MN2 6%. Above 1 MHz
the tail and pair devices of the core take over. The density falls 10.6 dB a decade from 1 to 3.2 kHz and 26 dB a
decade from 10 to 100 kHz. The bias block's flicker reaches the tail through the tail gate filter (RF, 1.2 Mohm into
pbias), whose pole lies near 4 kHz, so above the pole the tail current noise falls as 1/f^3, and the pushing
(-195 MHz/mA) turns it into phase noise close to 1/f^5.

## Cause

None of the three suspects is at fault. The estimate, its reading by the model and the loop's shaping are right, and
the rise inside the loop is the circuit's own. The free-running oscillator is not a 1/f^3 source below its corner,
because its largest low-offset term is low-pass filtered flicker, which falls faster than the loop's 40 dB a decade of
suppression from the filter pole up to about 300 kHz.

The oscillator's term inside the loop, from the typical block set (`data/blocks_tt.json`, band 4 at 5.000 GHz, Kvco 176
MHz/V, Icp 163.4 uA, 1.93 MHz bandwidth, model arithmetic rather than the model bench's worst jitter case), before and
after the changes of this branch, in dBc/Hz:

| Offset | Before (bb825ff) | After | Tail alone | ISF groups alone |
|---|---|---|---|---|
| 10 kHz | -94.6 | -94.6 | -94.7 | -114.4 |
| 31.6 kHz | -97.4 | -97.4 | -97.6 | -109.8 |
| 100 kHz | -100.6 | -100.6 | -101.4 | -108.1 |
| 316 kHz | -103.0 | -103.1 | -106.0 | -106.2 |
| 1 MHz | -105.3 | -105.4 | -110.9 | -106.9 |

The after column uses six bias points in place of twelve (0.16 dB at 1 MHz). The ISF groups alone fall toward low
offsets, as a 1/f^3 source must.

The model bench at tt on commit 464378f (2026-12-23, extracted core, `signoff sim signoff/armswing.toml model`) gives
0.92 ps of jitter. Its worst jitter case is N 31, band 1, vctrl 0.486 V, Kvco 78.4 MHz/V, with a 0.87 MHz loop, and
there the oscillator's term inside the loop is -87.5, -93.2 and -102.3 dBc/Hz at 10 kHz, 100 kHz and 1 MHz, against
-25.7, -71.0 and -102.5 dBc/Hz free-running. The narrower loop is why this case reads higher at 10 kHz than the band 4
case above, and it reproduces the figure of commit 138c78c.

## Fix

The estimate needed no change. The model bench now refuses offsets outside the estimate's span, `slope_noise` holds
its 1 MHz value when a corner is given, and the phase-noise plot draws the free-running curve beside the loop's terms.

The rise belongs to the core, which is being redrawn. The bias block's flicker must reach the tail through a slower
filter or come from quieter reference devices. As a hand estimate from the split above, a tail gate pole ten times
lower (bias block part 20 dB lower above 4 kHz) gives -42.1, -76.8 and -102.5 dBc/Hz free-running at 10 kHz, 100 kHz
and 1 MHz, 34.7 dB a decade from 10 to 100 kHz, and -111.0 dBc/Hz inside the loop at 10 kHz, falling toward low
offsets. The oscillator's share of the jitter at that lock point would drop from 0.44 to 0.39 ps. This was not
simulated.
