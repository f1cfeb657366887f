# Separate program and swallow counters

## First attempt

The counters cell was one self-starting 4-bit Johnson counter whose first three states in the N = 31 setting acted as the
swallow count. It divided exactly by 31 and 32 at every corner, but it was not the program and swallow pair that the
specification names, so a split version was tried.

The candidate kept the four-flop ring as the program counter (8 or 7 states), decoded its 1110 state with a NAND3 as the
load, and filled a three-flop TSPC shift register with S = 3 ones from that load to hold mc high for the first three
prescaler cycles of each fb period. It started from every program state tried at tt and divided exactly by 31 and 32 from
the oscillator in both modes at tt and ss_hot, with div_margin 1.30 at tt and 1.45 at ss_hot against 2.00 and 1.60 for the
Johnson counter. Above about 7.7 GHz at tt the N = 31 count came and went with frequency, which points at mc changing
near the prescaler's sampling edge. The ff_cold run did not finish within the bench's 20 minutes. The candidate drew
0.2 mA against 0.14 mA and put two more flops on pout.

## Registered terminal count

The program counter is still the four-flop twisted ring. q1 takes q0 and (not q3 or q2), which breaks the 0101 loop, and
with n_sel 0 the ring skips its 1111 state, so it counts P = 8 or 7 pout cycles. It no longer drives mc. A flop (tc)
registers the ring's 0000 state and is high for one pout cycle in every fb period. The swallow counter is a three-stage
shift counter (s2, s1, mc). With n_sel 0 every stage loads a one while tc is high, and otherwise each takes the stage
before it, so mc is high for exactly S = 3 pout cycles and never with n_sel 1. mc leaves its own flop, and the prescaler
divides by 5 while it is high. fb is q3, as in the Johnson counter. In a logic simulation of the next-state equations
every one of the 256 states of the eight pout flops reached the counting cycle within nine pout cycles. The bench forces
a different state at the start of each sine run.

The cell has nine TSPC flops, eight of them on pout, and draws about 0.26 mA. Its first build lost a divide-by-5 cycle at
ss_hot above 1.35 times the band 7 top, and the mc flop was resized twice, as the notes "mc reached the prescaler too
late at ss_hot" and "mc glitch from the wider output stack" describe. With that flop every corner divides exactly by 31
and 32 from the oscillator in both modes and from the sine source up to the figures below (schematic, divider bench at
commit 7dbbfd6, 2026-12-22).

| Corner | Band 7 top | div_margin | mc settled after pout | Largest mc glitch | Wrong fb periods after a forced start |
|---|---|---|---|---|---|
| tt | 5.294 GHz | 1.95 or more | 146 ps (0.19 of a cycle) | 0.080 V | 2 |
| ss_hot | 5.103 GHz | 1.65 | 189 ps (0.24 of a cycle) | 0.072 V | 2 |
| ff_cold | 5.379 GHz | 1.95 or more | 104 ps (0.14 of a cycle) | 0.084 V | 2 |

mc is settled when it has reached 90% or 10% of vdd, and the cycle is four periods of the band 7 top. At tt and ff_cold
no bisection step failed, so the margin is a lower bound. At ss_hot N 31 counted 30 at 1.95 times the top, where mc
again arrives after the prescaler's sample.
