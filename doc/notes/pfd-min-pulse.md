# Shortest up and dn pulse at the fast corner

The spe bench prints the width of every up and dn pulse at zero skew, at mid-rail of the PFD outputs, and min_pulse_ps is the shortest over the three vctrl points. The up output falls through a strong pull-down, so its mid-rail width is the shortest of the four outputs and sets the figure. The switch gates of the pump see longer pulses (upb_pulse_ps and dnb_pulse_ps give the low time of upb and dnb).

With the PFD of commit e284e75 (no delay in the reset path) the shortest pulse was 201.9 ps at tt, 253.2 ps at ss_hot and 153.4 ps at ff_cold. Widening the flops' Q and QB gates to W 6 for matching shortened the clear path, and the shortest pulse at ff_cold fell to 136.0 ps, under the 150 ps that the dead zone needs. Two inverters now sit between the reset NAND and the clear inputs of both flops (pfet W 2 and nfet W 1, then pfet W 4 and nfet W 4). A pair of pfet W 4, nfet W 1.5 and pfet W 6, nfet W 6 added only 20 ps at ff_cold (155.9 ps) and was not kept, because mismatch moves the pulse by 2 to 3 ps.

| corner | min_pulse_ps | upb_pulse_ps | dnb_pulse_ps |
|---|---|---|---|
| tt | 247.1 | 358.4 | 210.4 |
| ss_hot | 303.7 | 444.6 | 262.2 |
| ff_cold | 188.6 | 290.3 | 159.5 |

These are schematic figures without mismatch (spe bench, commit 799ccb0, 2026-12-22). The longer overlap adds pump noise in proportion to the pulse width.
