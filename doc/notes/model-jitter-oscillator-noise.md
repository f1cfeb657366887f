# Jitter set by the oscillator's close-in noise

The integrated jitter from 10 kHz to 40 MHz at tt is 2.80 ps against the 1.5 ps limit. The oscillator gives 2.77 ps of it, the pump 0.41 ps, and the reference, divider and filter resistors 0.03 to 0.05 ps each. The ISF estimate puts the free-running oscillator at −92.7 dBc/Hz at 1 MHz and −58.6 dBc/Hz at 100 kHz (coupled mode, band 4 at the 5.0 GHz lock point), falling about 35 dB a decade below 1 MHz. Offsets from 10 kHz to 1 MHz hold 92% of the phase variance, so the noise that the loop fails to suppress is close in, inside its bandwidth.

These are model figures from the model bench at tt (2026-12-22, schematic netlists of the working tree at commit 799ccb0), with the oscillator noise from the ISF estimate and the pump noise from the pump bench .noise scaled by the PFD's shortest pulse (247 ps a cycle).

The loop cannot mend this, since its bandwidth is capped at 3.0 MHz. The close-in noise of the oscillator must fall, and the ISF estimate's source breakdown names the part to work on.

## Fix

The oscillator phase-noise trials (doc/notes/vco-phase-noise-attempts.md) brought the oscillator to -103.1 dBc/Hz at 1
MHz at tt and ff_cold and -99.7 dBc/Hz at ss_hot (ISF estimate on the schematic). In the clean-clone run of commit
73e3433 (2026-12-22) the model then gives 0.84 ps of jitter at tt, 1.17 ps at ss_hot and 0.87 ps at ff_cold, within the 1.5 ps limit; the
1.1 ps stretch goal is missed at ss_hot.
