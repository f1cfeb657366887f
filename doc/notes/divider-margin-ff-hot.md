# Divider margin at ff_hot on the second resize

In the clean-clone CI runs of commits 9578912 and 4207fe1 (2026-12-24, extracted core of the second resize, every
other cell a schematic) the divider bench gives div_margin 1.00 at ff_hot (ff, 1.71 V, 125 C) against at least 1.05.
The oscillator-fed runs count correctly in both modes: band 7 at vctrl = vdd runs at 5.080 GHz with a 0.600 V
differential peak in coupled mode and 5.069 GHz with 0.911 V in direct mode. The sine-fed runs at that 0.600 V peak
count correctly at 0.85, 0.95 and 1.00 of the band-7 top, and at 1.05 (5.334 GHz) the prescaler drops a cycle: N = 32
counts 31 to 32. The other corners give 1.95 (tt, ff_cold), 1.35 (ss_hot) and 1.05 (ss_cold).

The CI run of the first drawn core (commit 5987dfe) gave 1.95 at ff_hot. That core's bands at ff_hot ended lower
(f_high 4.980 GHz against 5.128 GHz for the second resize in the scratch harness of the note on the second resize).
The cause of the new miss has not been separated. The sine
drive is the least oscillator amplitude, and the top frequency rose. The likely candidates are the prescaler's speed at
the hot, low-supply corner at 5.33 GHz, and the start state that the bench forces for that run. No fix has been tried
yet. The larger coupled amplitude at ff_hot that coupled_mode_accepted needs would also raise the sine drive here.
