# Divider bench counted a cycle in the wrong fb period

The divider bench counted the rising tank crossings between consecutive fb edges. At the ff_hot band 7 top the delay
from the tank crossing that clocks the prescaler to the fb edge it causes is almost exactly two tank periods, and it
grows by about 18 ps in the first five fb periods after n_sel falls. An fb edge then moved past a tank crossing, that
crossing was counted in the earlier period instead of the later one, and a correct divide-by-31 read as 31 to 32.

The delays below were read on a sine-fed deck at 5.131 GHz and 0.65 V differential peak at ff_hot (the bench's sine
deck of the run of commit 009c4b0 with other frequencies, 2026-12-24, extracted core, every other cell a schematic).

| Part of the fb delay | N 32 | N 31, settled |
|---|---|---|
| tank crossing to q2 fall in the prescaler | 30.3 ps | 32.1 ps |
| q2 fall to pout rise | 197.4 ps | 209.9 ps |
| pout rise to fb rise | 145.2 ps | 148.7 ps |
| total | 373.0 ps (1.91 periods) | 390.7 ps (2.005 periods) |

The q2-to-pout step settles over about five fb periods. The divide-by-5 cycles that N 31 adds change the duty cycle of
q2, and the ac-coupled input of the CML-to-CMOS converter moves its bias with it. The step does no harm to the loop.

In the same run pout divided every fb period exactly as 5, 5, 5, 4, 4, 4 and 4 tank cycles, and every fb period
lasted 31 tank periods to within 1 ps, while the count read 31, 31, 31, 32, 31, 31, 31. The same 32 appeared with the
sine source at 5.131 GHz, while at 4.94 GHz the delay was still 0.07 of a period short of the crossing and every count
was right. The 0.9625 at ff_hot came from this. The oscillator-fed runs failed, so the search never tried a step
above the top.

The bench now shifts every fb edge back by one common amount that puts the edges' mean phase, taken on the circle,
half a tank cycle after a crossing, and then counts. A delay that drifts by less than half a period keeps every count,
and a lost or added cycle still moves every later edge by a whole period and shows in its count. The tests cover a
delay that drifts across a crossing in both directions, a lost and an added cycle under that drift, a clock whose
period changes, and a first edge too close to the first crossing, which fails.

The count is the project's one cycle count, which the loop bench's divide_ratio figure uses as well.
