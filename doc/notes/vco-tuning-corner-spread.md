# Tuning range at the crossings ss_cold and ff_hot_low

With the start at ss_cold mended (vco-cold-start-switches.md), the oscillator bench runs through at every crossing,
and the tuning range moves far more than between the sign-off corners. At ss_cold (ss, 1.71 V, -40 C) the bands cover
4.930 to 5.796 GHz, so the 4.84375 GHz setting is out of reach, and at ff_hot_low (ff, 1.71 V, 125 C) they cover 4.325
to 4.819 GHz, so 5.000 GHz is out of reach. The centre of the range moves by about 16% between the two, against about
6% between ss_hot and ff_cold. The bands would have to span about 4.48 to 5.49 GHz at tt to hold both settings at
both crossings, against 4.60 to 5.26 GHz today.

## Cause

The threshold of the PMOS pair sets the spread. Each device (lvt, W 360, L 0.35) has about 1.1 pF of gate oxide,
against about 2 pF of tank capacitance a side, and the share of it that the tank sees most likely depends on how far
the pair goes into inversion and triode over a cycle, which follows its threshold. The threshold moves by about 0.55 V
from ss_cold to ff_hot_low. The runs below show the threshold's effect, not how it splits between gate-source and
gate-drain capacitance.

Scratch runs of band 7 (`signoff sim` on a configuration outside the project, schematic of commit 2faa298,
2026-12-22) separate this from the varactor bias:

| Run | vctrl 0.35 V | vmid | vdd - 0.35 V |
|---|---|---|---|
| ff_hot_low, as built (vvar 1.326 V) | 4694 MHz | 4745 MHz | 4818 MHz |
| ff_hot_low, vvar forced to 1.527 V (its ss_passives_low value) | 4683 MHz | 4721 MHz | 4794 MHz |
| ss_passives_low, vvar forced to 1.326 V (its ff_hot_low value) | 4987 MHz | 5076 MHz | 5140 MHz |
| ss_passives_low, as built (vvar 1.527 V), PMOS pair threshold 0.2 V lower in magnitude (delvto) | 4607 MHz | 4652 MHz | 4738 MHz |

The varactor bias moves band 7 by 25 MHz at most (the oscillator bench gives 5129 MHz at vdd - 0.35 V for band 7 at
ss_passives_low as built). Lowering only the PMOS pair's threshold by 0.2 V, about the difference between ss and ff at
125 C in an operating point (0.24 V against 0.03 V), moves band 7 at ss_passives_low down by about 390 MHz, close to
the ff_hot_low curve. The high range at ss_cold fits the same mechanism in the other direction, but no run has
separated it there.

## Status

Not mended. The pair is lvt at L 0.35 because a standard-threshold PMOS has no headroom at 1.71 V and -40 C, and at
that length it needs its width for gm at the tail current. Widening the range to 4.48 to 5.49 GHz at tt with three
bank bits needs about 30% more band step, which the 30% overlap and the 250 MHz/V Kvco limit at tt do not leave
room for with today's varactor. Directions for a second attempt: a tail current that falls with the pair's threshold
so that the triode depth holds, or less pair capacitance in the tank. Both crossings stay in signoff/pending.
