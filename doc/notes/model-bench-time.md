# Model bench time with every band judged

The model bench must judge the bandwidth and margin rows over every band's selection window, so it reads all eight
coupled tuning curves at each corner. Each read is a transient of the oscillator with its real loads, which costs
1.2 to 1.6 seconds of wall time for each nanosecond simulated here, depending on what else runs on the machine. A band
needs a change hold of 20 or 32 ns and four vctrl holds of 17 ns, so the eight bands take about 770 ns, near
20 minutes. The bench missed its 10-minute budget before this change and misses it by more now.

Both runs below are `signoff sim signoff/armswing.toml model --corner tt` on this machine, model figures from the
extracted core and schematic blocks, 2026-12-23. The first ran on commit bb825ff (two bands judged, 55 MHz residual),
the second on commit c952da4 (every band's window). Other work ran on the machine during both, more during the second
(load average 2 to 7 against 2 to 3), which alone slowed the unchanged ISF and divider runs by 25 to 32%.

| Run | bb825ff | c952da4 |
|---|---|---|
| vmid reads of eight bands | 302 s | in the coupled reads |
| coupled reads | 480 s (bands 1 and 4, seven reads, with their direct reads) | 616 s and 646 s (eight bands, five reads, two runs) |
| direct reads of the chosen bands | in the coupled reads | 201 s (bands 1 and 4, three reads) |
| pump sweep of the codes used | 16 s | 27 s |
| divider delay | 122 s | 153 s |
| gate loads | 16 s (at every lock point) | 7 s (12-point grid) |
| mode switch transient and relock model | 384 s | 431 s |
| ripple, static phase error runs, pump noise | 66 s | 77 s |
| ISF estimate | 254 s | 335 s |
| whole bench | 27.5 min | 41.9 min |

The eight-band coupled reads passed the 20-minute limit that the vco bench gives one ngspice run, so they are split
into two runs of four bands. The reads settle as slowly as before. After a 0.3 V vctrl step the frequency still moves
by about 1 MHz over the 7 ns read, and reads on a downward sweep lie 4.6 to 7.0 MHz above the typical block set's
upward reads, while upward ones lie within 1.8 MHz. No hold is shortened, because no run shows a read that has settled
sooner.

The fix is open. The mode switch, ISF and divider runs alone take 13 to 15 minutes here, so no choice of reads brings
the bench under 10 minutes on this machine. The candidates are tuning reads shared with the vco bench inside one
command, a cheaper oscillator deck for tuning reads with the same loads and step, and shorter holds once a run at each
corner shows them settled.
