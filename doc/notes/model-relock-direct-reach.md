# Relock fails when a switch to direct mode leaves the band's reach

A locked switch keeps the band code, and direct mode runs about 41 MHz below coupled mode at the same vctrl. When the search has left the target 55 MHz above the band's vmid frequency, direct mode must reach 96 MHz above the coupled vmid frequency. Bands 2 and 5 at tt top out short of that at vdd − 0.35 V, so after the switch the pump drives vctrl to the end of its range and the loop does not regain lock within 20 µs. The other cases at tt relock in 1.6 to 3.2 µs.

These are model figures from the model bench at tt (2026-12-22, schematic netlists of the working tree at commit 799ccb0), with the mode step taken from the transistor run of benches/mode_switch.sp and the time-stepped model of the loop.

The loop budget holds the mode step to 10% of a band span, about 16 MHz here, and the measured step is 2.5 times that. The fix is open. The step can be cut by matching the tank capacitance of the two modes, for example with a small capacitor switched with the mode, or the controller can search the band again after a switch that leaves the target out of reach.

## Fix

Trial 4 of doc/notes/vco-phase-noise-attempts.md is the switched mode capacitor: it cut the mode step at the tt lock
point from 41.7 MHz to 0.1 MHz (19.3 MHz at ss_hot, 2.5 MHz at ff_cold). In the clean-clone run of commit 73e3433
(2026-12-22) the model then relocks in 1.96 us at tt, 3.54 us at ss_hot and 1.41 us at ff_cold, within the 5 us limit.
