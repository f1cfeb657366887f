# Second resize of the oscillator core

The second resize keeps the PMOS pair of the first (pfet_01v8_lvt, W 140, L 0.35) and moves its well from vdd to psrc.
It doubles the NMOS pair, widens the varactor, and cuts the fixed differential capacitor to a quarter, so that the tank
runs faster at every corner. The coil's parallel resistance rises with the square of the frequency, which most likely
gives coupled mode the loop gain that it lacked at the slow corners. Two tail units fewer hold the coupled-mode triode
margin at ff_cold. The sizes that are retuned after an extraction are set at the top of `layout/vco_core.tcl`.

| Device | First resize | Second resize | Reason |
|---|---|---|---|
| XMP1, XMP2 well | vdd | psrc | coupled-mode start at ss_cold, which a well on vdd lost in an earlier schematic run |
| XMN1, XMN2 | W 48, nf 8 | W 96, nf 16 | coupled-mode gm at the slow corners |
| XCC1, XCC2 | 14 x 14 um | 18 x 18 um | keeps the gate swing with the wider NMOS pair |
| XMVP0/XMVN0 (lvt, L 0.35) | 7 fingers | 15 fingers | varactor range for the band overlap at the hot corners |
| XMVP1/XMVN1 (std, L 0.5) | 3 fingers | 6 fingers | as above |
| XMVP2/XMVN2 (hvt, L 2) | 4 fingers | 4 fingers | unchanged |
| XCF1, XCF2 | 7.07 um a side (100 um^2) | 3.5 um a side (24.5 um^2) | the band ends at ss_cold and ff_hot |
| XCMP, XCMN | 5.4 um | 6.2 um | coupled-to-direct step |
| XMT | 22 units | 20 units | triode margin at ff_cold |
| XRDC | W 2 | W 4 | dump load of the 8-unit slice, twice RDA |
| XRSH | L 16 | L 16 | a longer shift lost coupled mode at ss_cold and ss_hot |

The bank (8.2 um units, W 120 switches, RB L 13) and the slices (4 and 2 units, direct boost 8 units) are unchanged. The
cell is 412.9 x 305.7 um (126,230 um^2, against 398.0 x 305.7 um). The mode capacitors now grow toward the centre line,
because a larger XCMP that pushed the bank units outward put their met3 stubs 0.3 um from those of the bank row above at
x = 27.9 um (met3.2 in both decks).

## How the core was judged

Every figure below comes from the project's extraction (`make pex`) of the layout script. All but the core bench's come
from a scratch harness outside the project that steps one transient as the oscillator bench does: a direct-mode start in
band 0 from the bench's kick (45 ns), then coupled mode through the bands in Gray order at three vctrl points (five for
the new core at tt and ff_cold and for the present core at tt), then direct mode at the lowest vctrl in every band. Each
point is read over the last 7 ns of its hold. Coupled mode is therefore judged after a direct-mode start, as the product
runs. The bias block supplies itail, ishift and vvar. The peak detector thresholds are those measured on the first drawn core
(amp_sel 0/1: tt 0.460/0.546 V, ss_hot 0.479/0.561 V, ff_cold 0.456/0.546 V, ss_cold 0.417/0.495 V, ff_hot 0.487/0.569
V). They were not rerun on the new core.

The tank carries its real loads in one of two ways. The full harness includes the schematic netlists of cml_buf,
prescaler, counters and peakdet through the hand-written `spice/vco.spice` level and the oscillator bench's deck. The
light harness replaces buffer, prescaler and peak detector with their load measured once at tt under a 5 GHz drive of
0.35 V a side about 0.94 V: 126 fF from each tank node to ground and 7.6 kohm between the nodes (250 and 280 uS a node).
On the present core at tt the two agree within 3 MHz in frequency and 1.5% in amplitude, and the light harness reads the
coupled-to-direct step 0.03 of a band span more negative. The light harness takes 3 to 4 minutes a corner, the full one
9 to 14 minutes.

## Results at five corners

Runs of 2026-12-23 on the extraction. "Present" is the core of commit 5987dfe (full harness at tt, ss_hot and ss_cold,
light harness at ff_cold and ff_hot). "New" is the core of this change (light harness). Coverage asks for 4.762 GHz or
less and 5.080 GHz or more. The step is the coupled-to-direct frequency step at the lowest vctrl as a share of the
band's span, the worst band.

| Corner | Core | f_low (GHz) | f_high (GHz) | Least overlap | Least coupled amplitude (V) | Over amp_sel 1 | Least direct amplitude (V) | Over amp_sel 0 | Triode margin (V) | Worst step |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | present | 4.444 | 5.231 | 18% | 0.699 | 1.28 | 1.000 | 2.17 | 0.122 | -0.21 |
| tt | new | 4.456 | 5.352 | 49% | 0.746 | 1.37 | 1.021 | 2.22 | 0.088 | -0.11 |
| ss_hot | present | 4.230 | 5.039 | 8% | 0.074 | 0.13 | 0.737 | 1.54 | 0.294 | +0.16 |
| ss_hot | new | 4.286 | 5.208 | 38% | 0.432 | 0.77 | 0.865 | 1.80 | 0.172 | +0.11 |
| ff_cold | present | 4.640 | 5.385 | 16% | 0.938 | 1.72 | 1.157 | 2.54 | -0.006 | -0.44 |
| ff_cold | new | 4.611 | 5.453 | 52% | 0.909 | 1.67 | 1.132 | 2.48 | -0.011 | -0.19 |
| ss_cold | present | no coupled oscillation | | | 0.000 | 0.00 | 0.989 | 2.37 | | |
| ss_cold | new | 4.699 | 5.615 | 63% | 0.502 | 1.01 | 1.062 | 2.55 | 0.186 | -0.08 |
| ff_hot | present | 4.218 | 4.980 | -19% | 0.387 | 0.68 | 0.675 | 1.39 | 0.288 | -0.27 |
| ff_hot | new | 4.259 | 5.128 | 23% | 0.475 | 0.84 | 0.733 | 1.50 | 0.245 | -0.08 |

At ss_cold the present core starts in direct mode (1.03 V), but its coupled oscillation dies in band 0 and stays under
0.3 V in every band. The new core starts band 0 in direct mode at every corner (0.77 to 1.17 V) and keeps coupled mode
in every band at all five, although only at the threshold at ss_cold. The triode margins of the table are the least over
the coupled reads. The -0.011 V at ff_cold is band 0's first read, 20 ns after the mode switch. The margin rises to
0.035 V at the next read and stays above 0.05 V from 54 ns after the switch, while the gate bias recovers. The core
bench of the sign-off, which starts coupled mode from its kick, gives these margins (`signoff run
signoff/vco_core.toml`, this change, 2026-12-23):

| Corner | vgd_margin_v, present | vgd_margin_v, new | amp_min_v, present | amp_min_v, new |
|---|---|---|---|---|
| tt | 0.101 V | 0.073 V | 0.758 V | 0.803 V |
| ss_hot | 0.292 V | 0.172 V | 0.001 V | 0.478 V |
| ff_cold | 0.015 V | 0.015 V | 0.980 V | 0.948 V |
| ss_cold | 0.048 V | 0.062 V | 0.001 V | 0.781 V |
| ff_hot | 0.342 V | 0.306 V | 0.400 V | 0.496 V |

Band 0 of the new core now starts in coupled mode from the kick at ss_hot and ss_cold as well.

What still misses, in plain figures: the coupled amplitude at ss_hot (0.432 V in band 2 against 0.561 V), at ff_hot
(0.475 V against 0.569 V) and, in one of two runs, at ss_cold (0.483 V against 0.495 V), the overlap at ff_hot (23%
between bands 3 and 4, 25% between bands 1 and 2, against 30%), the coupled-to-direct step at ff_cold (-0.13 to -0.19 of
a span in bands 1 to 7) and in band 0 at ss_hot (+0.11), and the spread below. The overlap is least where bank bit 1 or
bit 2 switches in, at every corner, so bits 1 and 2 weigh more than twice and four times bit 0. Kvco at vmid at tt, with
the parabola through the three nearest points, rises from 128 to 172 MHz/V to 205 to 292 MHz/V, so band 0 now meets the
kvco_vmid_lowest_band row (at least 150 MHz/V) and band 7 misses the kvco_vmid_highest_band row (at most 250 MHz/V).

## Spread over the corners

The frequency at vmid of one band over the five corners, against tt:

| Band | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | -4.2% | +3.7% | +6.2% | -4.8% |
| 3 | -3.6% | +3.0% | +5.9% | -4.5% |
| 7 | -2.5% | +2.1% | +5.0% | -3.6% |

The whole spread is -4.8% to +6.2% in band 0 and -3.6% to +5.0% in band 7, against the aim of ±4%. On the present core
it was -5.3% to +4.5% in band 0 over the four corners that oscillate. The MIM corners alone would move a tank of MIM
capacitance only by about ±5.5% (camimc ±11%), and at ss_cold the low capacitance adds to the slow, cold pair, so the
spread cannot fall much further while MIM capacitors set the frequency.

## Local Kvco across the selection window

The local Kvco (parabola through the three nearest of five points) across each band's selection window, which runs
halfway to each neighbour's vmid frequency plus one count, and four counts plus one past the end bands. The range is
given at tt, and the ratio of the largest to the least gain at every corner:

| Band | tt (MHz/V) | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0 | 131 to 234 | 1.79 | 2.68 | 1.47 | 1.11 | 2.09 |
| 1 | 142 to 218 | 1.54 | 2.27 | 1.31 | 1.35 | 1.42 |
| 2 | 168 to 239 | 1.42 | 1.84 | 1.22 | 1.19 | 1.40 |
| 3 | 178 to 265 | 1.49 | 1.75 | 1.28 | 1.27 | 1.50 |
| 4 | 172 to 265 | 1.54 | 1.94 | 1.29 | 1.21 | 1.43 |
| 5 | 199 to 292 | 1.47 | 1.74 | 1.28 | 1.24 | 1.59 |
| 6 | 208 to 311 | 1.49 | 1.54 | 1.39 | 1.17 | 1.28 |
| 7 | 224 to 307 | 1.37 | 1.63 | 1.21 | 1.19 | 1.42 |

On the present core the ratio at tt was 1.66 to 5.15. The gain itself spreads far more than the ratio: at ss_cold the
windows lie at 256 to 442 MHz/V, at ff_hot at 76 to 234 MHz/V. The ss_hot, ss_cold and ff_hot columns come from second
runs at five points. Those runs read the least coupled amplitude at ss_cold as 0.483 V in band 1 (0.98 times amp_sel 1)
and the least overlap at ff_hot as 28%, against 0.502 V and 23% at three points, so the reads carry a few percent from
the history of each run.

## Capacitance of one tank node

The operating point is tt, band 0, coupled mode, vctrl at vmid, in the light harness with the bias block (vvar 1.641 V,
tank common mode 1.001 V, psrc 1.613 V), on the schematic. The device terms are ngspice's small-signal values. A
capacitor between the two tank nodes counts twice, and one in series with a switched or varactor node counts as the
series value. The extraction column is the project's extraction summed by the net on the other side.

| Part | Operating point (fF) | Extraction, wiring and plate terms (fF) |
|---|---|---|
| PMOS pair gate (XMP2, cgg) | 260 | psrc 21.1, vdd 2.1 |
| NMOS pair gate through XCC2 (67 fF in series with 648 fF) | 61 | gate nets 39.1, of which 29.2 plate terms of XCC |
| Pair drain junctions (XMP1 37, XMN1 26) | 63 | |
| Varactor branch (257 fF of varactor gates in series with 2738 fF) | 235 | varactor node 120.0, of which 119.2 plate terms of XCVP |
| Bank, 7 units on | 941 | bank nodes 55.2, of which 45.7 plate terms |
| Mode capacitor XCMP, on | 77 | mode capacitor node 4.3, of which 3.9 plate terms |
| Fixed capacitor XCF1, XCF2 (49 fF between the nodes) | 98 | other tank node 23.2, of which 2.8 plate terms |
| Wiring to vss and to bias, mode and band nets | | 79.8 |
| Coil shunt (coil model) | 20 | |
| Buffer, prescaler and peak detector load | 126 | |
| Total | 1881 | 344.8 on tank_p, 343.7 on tank_n |

The oscillation frequency of band 0 at vmid, 4.525 GHz, gives 2.47 pF a node for the 1 nH coil, so about 0.6 pF lies in
terms that the small-signal sum leaves out. About 0.2 pF of it is extracted wiring and plate terms across the tank (103
fF to vss, psrc, vdd and the bias nets, 41 fF to the other tank node counted twice, 55 fF of bank, mode and fixed plate
terms), and the other 0.4 pF most likely lies in the pair over the cycle and in the varactor's average over the swing.
The pairs' gate area and junctions hold 384 fF, 20% of the sum and 16% of the capacitance that the frequency gives,
under the aim of a quarter.

Magic's sky130A extraction adds a met3-to-met4 term over every MIM plate on top of the MIM device. A fit to bare kit
cells of 37, 14, 8.2, 7.07 and 5.4 um gives 84.2 aF/um^2 and 26.4 aF/um of edge, within 0.02 fF of each. On one tank
node the plate terms are 119.2 fF (XCVP), 29.2 fF (XCC2), 45.7 fF (seven bank units), 3.9 fF (XCMP) and 2.8 fF (XCF1 and
XCF2 together), 200.8 fF in all. Only the bank, mode and fixed terms sit across the tank directly, about 55 fF with the
whole bank in (2.2% of the node, so the extraction reads about 1.1% slow). The XCVP and XCC terms are in series with the
varactor and the NMOS gate and move the tank by a few fF.

## Coupled acceptance at the hot corners against the triode margin at ff_cold

The coupled amplitude at ff_cold is about 1.9 times that at ff_hot at equal tail units (0.909 V against 0.475 V in the
least band). Part of it is the tank, which runs 9% faster at ff_cold, so the coil's parallel resistance is about a fifth
higher. The triode margin at ff_cold is set by that amplitude and the level shift, and the core bench (ideal 400 uA into
the tail mirror) passes it at 0.015 V with 20 units. With 22 units (attempt K8, without XCF) it gave -0.086 V at ff_cold
and -0.049 V at tt. The level shift cannot take the difference, because it raises the tank common mode, and at 1.71 V
the PMOS pair and tail then lose the headroom that coupled mode needs at ss_cold and ss_hot: XRSH L 23 gave 0.016 V at
ff_cold on the core bench but coupled mode died at ss_cold, and L 26 lost it at ss_cold and ss_hot. A smaller XCC (14
um) with L 20 gave 0.059 V but also lost coupled mode at ss_cold. The hot corners need 20% (ff_hot) and 30% (ss_hot)
more coupled amplitude than 20 units give, while 22 units already cost the ff_cold margin, so a fixed tail bias cannot
meet both rows. A tail current that falls at the fast cold corner, or a level shift that grows at ff_cold only, would.

## Attempts

All on the extraction of the layout script, 2026-12-23, on branch core3 over commit 5987dfe. Light means the measured
load and full means the real loads. The core bench is the sign-off's own (`signoff sim`).

| Attempt | Sizes (against the table above) | Result |
|---|---|---|
| K7 | XCF 8.5 um a side (144.5 um^2 in all), XRSH L 16, tail 22, XCMP 5.4 | full harness: ss_hot 3.889 to 4.562 GHz, coupled amplitude 0.23 V least, ss_cold coupled amplitude 0.03 to 0.17 V in six bands; far too slow |
| K8 | no XCF, XRSH L 16, tail 22, XCMP 5.4 | light: coupled mode at every corner (ss_cold 1.61, ss_hot 1.00, ff_hot 1.01 over amp_sel 1), f_low at ss_cold 4.836 GHz, overlap at ff_hot 21%; core bench -0.086 V at ff_cold, -0.049 V at tt |
| K9 | XCF 3.5 um, XRSH L 26, tail 22, XCMP 6.2 | light: coupled mode dies at ss_cold after band 0 and falls to 0.056 V at ss_hot; core bench 0.041 V at ff_cold (with XCMP 6.0 um) |
| XRSH L 21 | as K9 with L 21 | core bench -0.001 V at ff_cold, 0.067 V at tt |
| XRSH L 23 | as K9 with L 23 | core bench 0.016 V at ff_cold; light: coupled mode dies at ss_cold after band 0 |
| XCC 14 | as K9 with XCC 14 um and L 20 | core bench 0.059 V at ff_cold; light: coupled mode dies at ss_cold, 0.44 over amp_sel 1 at ss_hot |
| tail 18 | as K12 with 18 units | core bench 0.078 V at ff_cold, but met3.2 spacing errors in the tail row |
| K12 | this change | tables above; `signoff run signoff/vco_core.toml` passes |

XCMP of 5.8 and 6.0 um with the bank units pushed outward failed met3.2 in both decks, which led to the mode capacitors
growing toward the centre line.

## Check with the real loads

The full harness on the new core agrees with the light one. At ss_cold it gives 4.705 to 5.627 GHz (light 4.699 to 5.615
GHz), an overlap of 65% at least, a least coupled amplitude of 0.498 V in band 2 (1.006 times amp_sel 1, light 0.502 V),
a least direct amplitude of 1.076 V and a worst coupled-to-direct step of -0.05 of a span (light -0.08). The run took 9
minutes. At ff_hot it gives 4.253 to 5.121 GHz (light 4.259 to 5.128 GHz), 23% least overlap between bands 3 and 4, a
least coupled amplitude of 0.473 V (0.83 times amp_sel 1, light 0.475 V), a least direct amplitude of 0.735 V and a
worst step of +0.08 of a span (light -0.08). That run took 8 minutes.

## Not run

The ISF phase-noise estimate, the start time, the oscillator, model and loop benches and the crossings were not run on
the new core. The peak detector thresholds were not remeasured.  The full harness was run on the new core at ss_cold and
ff_hot only.

## Phase noise

ISF estimate in coupled mode at the lock point of 5.000 GHz, from the isf bench of the clean-clone CI run of commit
9578912 (2026-12-24, extracted core, other blocks as schematics). The groups are the rise of the tank noise as each set
of nets is freed, at 1 MHz offset, in dBc/Hz:

| Corner | Band, vctrl | Peak (V) | Total | Tank | Gate | vb | Tail |
|---|---|---|---|---|---|---|---|
| tt | 5, 0.807 V | 0.882 | -108.7 | -114.2 | -119.5 | -111.0 | -121.1 |
| ss_hot | 6, 1.000 V | 0.672 | -106.4 | -113.3 | -115.7 | -108.0 | -150.9 |
| ff_cold | 3, 1.016 V | 1.060 | -110.1 | -113.2 | -125.6 | -116.2 | -116.3 |
| ss_cold | 2, 0.917 V | 0.133 | -96.9 | -107.3 | -108.6 | -97.7 | -124.7 |
| ff_hot | 7, 0.704 V | 0.589 | -108.0 | -109.3 | -124.0 | -116.3 | -118.5 |

The row (at most -100 dBc/Hz) is met at four corners. At ss_cold the coupled oscillation of band 2 runs at only
0.133 V, the weak point described in the note on coupled mode at the slow corners, and the vb group of the level-shift
mirror sets the total. The vb bypass of the earlier phase-noise trials was not brought back in this resize.
