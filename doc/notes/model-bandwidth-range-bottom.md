# Bandwidth below the limit at the bottom of the search residual

The band search can leave the loop 55 MHz below a band's vmid frequency, which puts vctrl near 0.50 V. There the coupled tuning curve of band 2 rises by only 83 MHz/V at tt, less than half of its gain at vmid, because the lower varactor section is still short of its C-V step. With the highest pump code (158 µA at that vctrl) the closed-loop bandwidth is 0.92 MHz against the 1.2 MHz limit. At the same point the margin is 67.6 deg, so the margin is not the problem.

These are model figures from the model bench at tt (2026-12-22, schematic netlists of the working tree at commit 799ccb0) with the trim table of commit 5c1a10e, whose codes are already at 15 in bands 0 to 6. No pump code can lift this point, so a new trim table cannot mend it. The trim computation on the block set regenerated with the two-section varactor (data/blocks_tt.json of 2026-12-22) gives the same table, and with code 15 the lowest bandwidth over the residual runs from 0.65 MHz in band 0 to 1.23 MHz in band 7 at tt. Only bands 6 and 7 reach 1.2 MHz.

The bandwidth grows about in proportion to Icp times Kvco here, so the point needs either about 110 MHz/V from the varactor at 0.50 V or about 210 µA from the pump. The fix is open. The candidates are a lower step for the lower varactor section, a wider pump DAC range, or a smaller search residual.

## With the selection window

The 55 MHz residual placed lock points that the search never produces. Judged over the search's own selection window
instead, the trim computation on the typical block set (`python3 -m armswing.trim data/blocks_tt.json`, commit
5a6e459, 2026-12-23, model figures on the block set of commit 138c78c) gives these lowest bandwidths with the pump
codes it chooses:

| Band | Code | Lowest bandwidth | Unclamped code |
|---|---|---|---|
| 0 | 15 | 0.95 MHz | 20 (213 µA) |
| 1 | 15 | 1.23 MHz | 17 |
| 2 | 15 | 1.19 MHz | 17 |
| 3 | 15 | 1.31 MHz | 16 |
| 4 | 15 | 1.24 MHz | 16 |
| 5, 6 | 15 | 1.41 and 1.30 MHz | 15 |
| 7 | 14 | 1.43 MHz | 14 |

Band 0 is still short. Its window reaches five counts (46.6 MHz) below its vmid frequency, to vctrl 0.54 V, where the
local Kvco is about 88 MHz/V. Band 2 misses by 1% with code 15. The widened DAC that the plan gives (codes 0 to 31)
covers every unclamped code here, and the five-corner table will set the final need.
