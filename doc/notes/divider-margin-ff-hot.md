# Divider margin at ff_hot

The divider_margin row missed at ff_hot (ff, 1.71 V, 125 C, passives high) because the divider bench miscounted, not
because the divider failed. The circuit is unchanged. With the bench's count mended (commit ff5adfb, note "Divider
bench counted a cycle in the wrong fb period") the row is met at all five corners.

## The miss

The divider bench at ff_hot on the third resize of the core (commit 009c4b0, 2026-12-24, extracted core, every other
cell a schematic) gave div_margin 0.9625. Band 7 at vctrl = vdd ran at 5.131 GHz with a 0.647 V differential peak in
coupled mode, and both oscillator-fed runs read N 31 as 31 to 32. Because the oscillator-fed runs failed, the search
tried only 0.85, 0.925 and 0.9625 of the top with the sine source, and all three counted right. No step above the top
was run.

## Cause

In the oscillator-fed runs of that bench run pout divided every fb period as 5, 5, 5, 4, 4, 4 and 4 tank cycles, and
every fb period after the switch lasted 31 tank periods to within 1 ps. The single 32 in each run came from the count.
The fb edge comes almost exactly two tank periods after the tank crossing that clocks it, and that delay grows by
about 18 ps after n_sel falls. The edge then passes a tank crossing, and the bench counted that crossing in the
earlier fb period. The note "Divider bench counted a cycle in the wrong fb period" gives the parts of the
delay.

The candidates named when the miss was first recorded were each ruled out by the runs below.

| Candidate | Finding |
|---|---|
| latch speed at 125 C and 1.71 V | the prescaler divided right from the sine source up to 8.21 GHz (1.6 times the top) |
| CML bias at ff_hot | the same runs, at a 0.65 V peak drive and 5.86 to 6.01 mA |
| mc timing | mc settles 147 ps after pout, 0.19 of a divide-by-4 cycle at the band 7 top |
| forced start state | every count was right at most two fb periods after each forced state |

## Attempts

Each sine-fed attempt used the bench's own sine deck from the run of commit 009c4b0 at ff_hot, with the frequency
changed and the drive trimmed to 0.65 V differential peak, started from counter state 11011000 (2026-12-24, extracted
core, every other cell a schematic). A run is correct when pout shows 4-cycle prescaler periods under N 32 and the
5, 5, 5, 4, 4, 4, 4 pattern under N 31.

| Frequency | Ratio to the top | pout pattern | Old count | Count after ff5adfb |
|---|---|---|---|---|
| 5.131 GHz | 1.00 | correct | N 31 reads 31 to 32 | 32 and 31 |
| 5.388 GHz | 1.05 | correct | 32 and 31 | 32 and 31 |
| 5.644 GHz | 1.10 | correct | 32 and 31 | 32 and 31 |
| 6.158 GHz | 1.20 | correct | 32 and 31 | 32 and 31 |
| 7.184 GHz | 1.40 | correct | 32 and 31 | 32 and 31 |
| 8.210 GHz | 1.60 | correct | 32 and 31 | 32 and 31 |

Each frequency took about 1.5 minutes. No change to the circuit was tried, since none of these runs showed a wrong
division.

The miss of 1.00 on the second resize, where N 32 read 31 to 32 at 1.05 of the top, may have had the same cause. That
run was not repeated.

## Margins after the fix

Divider bench at commit ff5adfb (2026-12-24, extracted core of the third resize, every other cell a schematic). The
tt, ff_hot and ff_cold margins are lower bounds, because no bisection step failed. mc_settle is in divide-by-4
prescaler cycles at the band 7 top, and the run times are wall times with two runs side by side.

| Corner | Band 7 top | Coupled peak | div_margin | mc_settle | counters_start | Prescaler | Run time |
|---|---|---|---|---|---|---|---|
| ff_hot | 5.151 GHz | 0.636 V | 1.95 | 0.19 | 2 | 5.86 mA | 452 s |
| ss_cold | 5.601 GHz | 0.922 V | 1.05 | 0.26 | 1 | 6.03 mA | 535 s |
| tt | 5.368 GHz | 0.900 V | 1.95 | 0.20 | 2 | 5.97 mA | 534 s |
| ss_hot | 5.240 GHz | 0.782 V | 1.65 | 0.25 | 2 | 5.91 mA | 502 s |
| ff_cold | 5.459 GHz | 1.005 V | 1.95 | 0.14 | 2 | 6.24 mA | 607 s |

ss_cold met the limit at its first step and failed at 1.35 of the top (7.561 GHz), where pout made only three
divide-by-5 cycles in every two fb periods and N 31 read 29 to 30. Its margin therefore lies between 1.05 and 1.35,
and the cause of the failure at 1.35 was not separated. ss_hot failed at 1.95 of the top, where N 31 read 13 to 34.
