# Tail noise sets the phase noise

On the first core the tail term alone was -72.0 dBc/Hz at 1 MHz in coupled mode (schematic, tt, band 4, vctrl 0.94 V, run of commit 5a54aa8 on 2026-12-22). The tail node took 4.1e-18 A^2/Hz at 1 MHz, the same at every bias point, and the pushing was -180 MHz/mA, which points to the bias chain's flicker noise passing the tail gate filter and the mirror gain of 24 almost unfiltered.

With the tail gate filtered at 19 kHz and a mirror ratio of 6 (core of commit 46dfb24), the tail node takes 2.2e-20 A^2/Hz at 1 MHz and the tail term is -94.3 dBc/Hz (run of commit 6c7a248 on 2026-12-22). Above 300 kHz the density now falls as 1/f, which points to the flicker noise of the tail devices themselves (pfet_01v8_lvt, L 0.5), and no gate filter can remove that. The pushing is unchanged at -181 MHz/mA. The coupled-mode total is -93.1 dBc/Hz at tt against the specification's -100 dBc/Hz, so the row is missed. At ff_cold the tail term is -88.1 dBc/Hz and the total -87.8 dBc/Hz, the worst of the three corners (run of commit abd6a59 on 2026-12-22).

To meet the row at every corner the tail term must fall by about 14 dB, for example by a longer tail channel, by source degeneration of the tail, or by less pushing. The vb group (-100.5 dBc/Hz at tt, -90.2 dBc/Hz at ss_hot) must fall as well.
