# Third resize of the oscillator core

The third resize widens the NMOS pair by half and shortens the level shift, so that the tail keeps its headroom in
coupled mode at ss_cold. It removes the fixed capacitor between the tank nodes, which gives back the frequency that the
wider pair costs, and narrows the coupling capacitor, which gives back the triode margin at ff_cold that the shorter
level shift and the faster tank cost. The other sizes are those of the second resize. The tail's operating point
(XMT's drain-source voltage against its saturation voltage at ss_cold) was not measured again on this core. The
evidence for its headroom is the coupled amplitude in the oscillator bench's own order, below.

| Device | Second resize | Third resize | Reason |
|---|---|---|---|
| XMN1, XMN2 | W 96, nf 16 | W 144, nf 24 | less gate-source voltage for the tail current, so XMT keeps headroom at ss_cold |
| XRSH | L 16 | L 10 | a smaller level shift lowers the tank common mode by the same amount |
| XCF1, XCF2 | 3.5 um a side | removed | band 7 at ff_hot, which the wider pair slowed by about 2.6% |
| XCC1, XCC2 | 18 x 18 um | 16 x 16 um | smaller gate swing, for the triode margin at ff_cold |

## Variants

Each variant was drawn by the layout script, extracted (`make pex`) and run with `signoff sim` in a worktree on
2026-12-24, the extracted core with every other cell from its schematic. A is the candidate of the note on coupled mode
at the slow corners (NMOS W 144, XRSH L 10) with XCF removed. B keeps XCF at 2.5 um a side. The core bench gives the
triode margin (core_out_of_triode, at least 0 V), the oscillator bench the rest. A is commit 009c4b0 and XCC 16 um
commit 1c31368. The other variants changed one parameter of A in the layout script and the schematic in scratch
worktrees and were not committed. The second resize's figures are those of the clean-clone CI run of commit 4207fe1.

| Variant | ff_cold triode (V) | tt triode (V) | f_low ss_cold (GHz) | f_high ff_hot (GHz) | Accepted ss_cold | Accepted ss_hot | Accepted ff_hot |
|---|---|---|---|---|---|---|---|
| second resize | 0.015 | 0.073 | not measured | 5.121 | 0 | 0.049 | 0.754 |
| A: W 144, L 10, no XCF, XCC 18 | -0.007 | 0.022 | 4.726 | 5.172 | 1.56 | 0.88 | 0.86 |
| B: as A with XCF 2.5 um | not run | not run | 4.656 | 5.063 | 1.48 | not run | 0.82 |
| A with XRSH L 12 | 0.009 | 0.043 | not run | not run | not run | not run | not run |
| A with XRSH L 13 | 0.017 | 0.053 | 4.726 | not run | 0.54 | 0.66 | not run |
| A with XRSH L 14 | 0.025 | 0.064 | 4.726 | not run | 0.20 | 0.51 | not run |
| A with XCC 16 (this change) | 0.025 | 0.051 | 4.740 | 5.192 | 1.49 | 0.73 | 0.83 |
| A with XCC 15 | 0.046 | 0.069 | 4.748 | not run | 1.31 | 0.52 | not run |

Coverage asks for 4.762 GHz or less and 5.080 GHz or more, and coupled acceptance for 1 or more. B misses f_high at
ff_hot, so the fixed capacitor goes. A misses the triode margin at ff_cold, because the faster tank runs at a larger
swing there. A longer level shift buys the margin back at about 8 mV a micrometre, but it raises the tank common mode
and costs the slow corners their coupled amplitude again (L 13 falls to 0.54 at ss_cold). A smaller coupling capacitor
lowers the gate swing directly, so XCC 16 um gives the same margin as L 14 and keeps ss_cold at 1.49. XCC 15 um gives
more margin, but costs ss_hot a third of its acceptance and moves f_low at ss_cold closer to its limit.

The isf bench on variant A gave -106.7 dBc/Hz at tt and -102.2 dBc/Hz at ss_cold (commit 009c4b0), against -108.7 and
-96.9 on the second resize, once the vb loading was taken from the gate group (note isf bench stopped at tt by the vb
loading of the resized core).

## Capacitance of one tank node

Scaled from the operating point of the second resize (tt, band 0, coupled mode, vctrl at vmid) by device size, not
measured again. The NMOS gate through XCC becomes about 100 fF of gate in series with 512 fF, 84 fF against 61 fF, the
NMOS drain junction 39 fF against 26 fF, and XCF's 98 fF goes. The node then holds about 1819 fF, of which the pairs'
gate area and junctions hold about 420 fF, 23%, under the aim of a quarter.

## Results at five corners

From the clean-clone CI run of commit d0e9078 (2026-12-24, extracted core, every other cell a schematic), but for the
least band overlap. That run's sweep read one end of each middle band 17 ns after a step across the vctrl range and
gave 47.7%, 38.4%, 51.4%, 62.1% and 24.4%. The overlap row here is that of the sweep that reads every band end
settled, from `signoff sim` at each corner on the tree of commit 5f850e3 with that sweep (2026-12-25, note on band
ends read after a vctrl step). Coverage, overlap, acceptance, triode margin and start come from the oscillator bench, phase noise from the isf bench (ISF
estimate at the 5.000 GHz lock point, coupled mode) and core_out_of_triode from the core bench of the vco_core sign-off,
which passed.

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| f_low (GHz) | at most 4.81 | 4.501 | 4.335 | 4.657 | 4.740 | 4.308 |
| f_high (GHz) | at least 5.03 | 5.410 | 5.266 | 5.511 | 5.668 | 5.192 |
| least band overlap | at least 30% | 50.7% | 44.7% | 53.5% | 63.1% | 33.4% |
| coupled mode accepted | at least 1 | 1.42 | 0.73, missed | 1.70 | 1.49 | 0.83, missed |
| coupled pair out of triode (V) | at least 0 | 0.153 | 0.222 | 0.066 | 0.168 | 0.342 |
| direct-start margin | at least 1.2 | 2.24 | 1.88 | 2.48 | 2.54 | 1.52 |
| phase noise at 1 MHz (dBc/Hz) | at most -100 | -106.4 | -107.5 | -110.2 | -101.9 | -106.2 |
| vb group at 1 MHz (dBc/Hz) | | -108.6 | -109.6 | -115.3 | -102.8 | -110.6 |

Kvco at vmid at tt is 205.4 MHz/V in band 0 and 302.2 MHz/V in band 7 (at most 250, missed). Coupled mode now holds in
every band at ss_cold, and coverage and the triode margin are met at all five corners. The vb group still sets the
phase noise at ss_cold, now 1.9 dB inside the row. The band overlap is met at every corner, 33.4% at ff_hot. Coupled acceptance at the hot corners and the Kvco of band 7 at tt stay open. The phase-noise groups of every corner are in the results table of doc/isf.md.

## Spread, local Kvco and mode step

From the block sets of this change (`make -j5 blocks` from commit 1c31368, 2026-12-24, extracted core and schematic
blocks), printed by `make spread`. The frequency at vmid of each band against tt:

| Band | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | -4.0% | +3.7% | +6.2% | -4.7% |
| 1 | -3.8% | +3.4% | +6.1% | -4.6% |
| 2 | -3.6% | +3.3% | +5.9% | -4.4% |
| 3 | -3.4% | +3.1% | +5.8% | -4.3% |
| 4 | -3.3% | +2.9% | +5.6% | -4.1% |
| 5 | -3.0% | +2.6% | +5.4% | -3.9% |
| 6 | -2.9% | +2.4% | +5.2% | -3.8% |
| 7 | -2.6% | +2.1% | +4.9% | -3.5% |

The spread is -4.7% to +6.2% in band 0 and -3.5% to +4.9% in band 7, about as on the second resize, against the aim of
±4%. MIM capacitors set the tank and spread by about ±11% themselves, so the spread cannot fall much further while
they set the frequency.

The ratio of the largest to the least local Kvco over the lock points of each band's selection window (parabola through
the three nearest of the block set's five reads), against the aim of about 1.5:

| Band | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 1.57 | 1.81 | 1.40 | 1.23 | 1.53 |
| 1 | 1.55 | 1.96 | 1.31 | 1.28 | 1.62 |
| 2 | 1.72 | 2.08 | 1.46 | 1.23 | 1.78 |
| 3 | 1.54 | 1.90 | 1.32 | 1.29 | 1.61 |
| 4 | 1.75 | 2.11 | 1.48 | 1.23 | 1.82 |
| 5 | 1.53 | 1.86 | 1.32 | 1.29 | 1.59 |
| 6 | 1.74 | 2.05 | 1.48 | 1.22 | 1.79 |
| 7 | 1.54 | 1.83 | 1.32 | 1.17 | 1.55 |

The ratio lies at 1.53 to 1.75 at tt and reaches 2.11 at ss_hot (band 4), so the aim is missed at tt in the bands
where a bank bit switches (2, 4 and 6) and at both hot corners. The gain itself spreads far more than the ratio:

| Corner | least Kvco (MHz/V) | largest Kvco (MHz/V) |
|---|---|---|
| tt | 156 | 352 |
| ss_hot | 124 | 340 |
| ff_cold | 166 | 329 |
| ss_cold | 279 | 477 |
| ff_hot | 110 | 260 |

The coupled-to-direct step at the lowest common vctrl, direct less coupled, as a share of the coupled band's span,
against 0.10 either way:

| Band | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | +0.00 | +0.11 | -0.14 | +0.05 | +0.03 |
| 1 | -0.00 | +0.09 | -0.14 | +0.03 | +0.04 |
| 2 | -0.01 | +0.09 | -0.14 | +0.04 | +0.03 |
| 3 | -0.01 | +0.07 | -0.14 | +0.02 | +0.03 |
| 4 | -0.02 | +0.07 | -0.14 | +0.02 | +0.02 |
| 5 | -0.03 | +0.05 | -0.14 | +0.00 | +0.03 |
| 6 | -0.04 | +0.04 | -0.15 | +0.01 | +0.02 |
| 7 | -0.04 | +0.03 | -0.15 | -0.01 | +0.02 |

The step misses at ff_cold in every band (-0.14 to -0.15) and at ss_hot in band 0 (+0.11).
