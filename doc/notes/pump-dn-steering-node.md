# dn steering node at mid-range

With fb driven as the counters drive it, the static phase error at tt with no mismatch was 14.6 ps at vctrl = 0.35 V and -2.7 ps at vdd/2, so most of the figure came from its change over the vctrl range. The waveforms showed the cause on the dn side. At vdd/2 the W 4 dn switches (Mdn, Mdnd) carried 140 uA with about 150 mV across them, and nsrc fell by 90 mV while their gates crossed. The node gave that charge back through Mdn once it was on, so about 1.6 fC of extra dn charge reached vcp in every cycle. At 0.35 V the switches have 1.5 V of gate drive, nsrc moved by less than 25 mV and the extra charge was absent. psrc moved by 40 to 100 mV at both ends, so the up side adds no such difference.

Mdn and Mdnd are now W 8, and the half-size dummy Mdnx W 4. The replica switch Mrn follows at half scale (W 4), because with W 2 the replica no longer matched and the up and dn currents differed by 0.95% at code 15. With W 4 the cp bench reads 0.23% at tt.

| corner | spe_low_ps | spe_mid_ps | spe_high_ps |
|---|---|---|---|
| tt | 8.1 | 2.2 | 0.9 |
| ss_hot | 12.4 | 3.1 | 3.8 |
| ff_cold | 3.4 | 3.4 | 1.9 |

These are schematic figures without mismatch, from the spe bench on the PFD of commit e284e75 with the wider switches and Mrn still W 2 (2026-12-22). The committed pump is commit 5e8bbd7. W 12 was also run at tt and gave 0.3, 7.9 and 2.8 ps, so W 8 was kept.
