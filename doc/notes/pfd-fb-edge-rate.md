# Balance point moved by the slow fb edge

The spe bench used to drive fb through a copy of refbuf, so both PFD inputs had the same sharp edge. In the loop, fb comes from the counters' output inverter (pfet W 3, nfet W 2), whose rising edge into the PFD and its other loads takes about 100 ps from 10 to 90%, against about 35 ps for refb_out. The bench now drives fb that way. The NAND3 gates of the flops take fb at the foot of a three-device stack and switch well above mid-rail, so a slow fb edge set them about 38 ps later than its mid-rail crossing would. At tt with no mismatch the static phase error at vctrl = vdd/2 moved from -9.8 ps to +28 ps (schematic, spe bench with the L7 drive, commit 6dd1e49, 2026-12-22).

Each input now passes through its own two-inverter stage before the flop, equal on ref and fb. The first inverter (pfet and nfet W 2) has a threshold below mid-rail and a light load, and the second (pfet W 3, nfet W 1.5) drives the two NAND inputs with a sharp edge. A slow edge still costs some delay in the first stage, about 7 ps more for fb than for refb_out in a test of the input stages alone, against 15 ps with a stage sized for a mid-rail threshold (pfet W 7, nfet W 2). The stages add about 60 ps from the inputs to up and dn and about 12 uA of supply current at tt.

| corner | spe_low_ps | spe_mid_ps | spe_high_ps | min_pulse_ps |
|---|---|---|---|---|
| tt | 14.6 | -2.7 | 1.1 | 201.9 |
| ss_hot | 17.3 | -0.6 | 5.6 | 253.2 |
| ff_cold | 12.9 | -3.2 | 0.6 | 153.4 |

These are schematic figures without mismatch (spe bench, commit e284e75, 2026-12-22). A sharper fb edge from the counters would remove the remaining slope term.
