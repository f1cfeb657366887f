# Relock fails when a switch to direct mode leaves the band's reach

A locked switch keeps the band code, and direct mode runs about 41 MHz below coupled mode at the same vctrl. When the search has left the target 55 MHz above the band's vmid frequency, direct mode must reach 96 MHz above the coupled vmid frequency. Bands 2 and 5 at tt top out short of that at vdd − 0.35 V, so after the switch the pump drives vctrl to the end of its range and the loop does not regain lock within 20 µs. The other cases at tt relock in 1.6 to 3.2 µs.

These are model figures from the model bench at tt (2026-12-22, schematic netlists of the working tree at commit 799ccb0), with the mode step taken from the transistor run of benches/mode_switch.sp and the time-stepped model of the loop.

The loop budget holds the mode step to 10% of a band span, about 16 MHz here, and the measured step is 2.5 times that. The fix is open. The step can be cut by matching the tank capacitance of the two modes, for example with a small capacitor switched with the mode, or the controller can search the band again after a switch that leaves the target out of reach.

## Fix

Trial 4 of doc/notes/vco-phase-noise-attempts.md is the switched mode capacitor: it cut the mode step at the tt lock
point from 41.7 MHz to 0.1 MHz (19.3 MHz at ss_hot, 2.5 MHz at ff_cold). In the clean-clone run of commit 73e3433
(2026-12-22) the model then relocks in 1.96 us at tt, 3.54 us at ss_hot and 1.41 us at ff_cold, within the 5 us limit.

## Direct curves on the coupled grid

The relock model took each direct curve from three reads (both range ends and vmid) and interpolated linearly, while
the coupled curve had five reads in the model bench and seven in the block set. Both curves bend, and the difference of
the two curves at the lock point did not give the step that the transistor run through the switch measures. On the
block sets of the third resize (commit 82306fd) the step that the curves gave at the lock point of the 5.000 GHz
setting missed the measured one by 4.7 MHz at tt, 4.8 MHz at ss_hot, 12.1 MHz at ff_cold, 0.3 MHz at ss_cold and
14.2 MHz at ff_hot. Where the measured transient ended, the model frequency jumped by that amount.

The direct curves are now read at the vctrl points of the coupled curves, in the block set (seven points from one
run a band) and in the model bench (the five coupled points, in the mode switch run). The stepped model keeps the
frequency continuous at the switch, and both the block set and the model bench stop with an error when either measured
transient, at its end, parts from the curves' difference at the lock point by more than 3 MHz (model description,
Relock after a locked mode switch).

In the model bench every band is swept in the same direction as in the coupled reads. A 17 ns hold does not settle a
vctrl step: in the coupled run at tt the frequency still moved by 0.3 to 0.7 MHz over the last nanosecond of a hold.
A direct sweep against the coupled one would carry that error with the opposite sign. No run was made with opposite
sweeps, so the size of that error at the lock point was not measured.

The measured transient's end less the curves' difference at the lock point, with the seven-point direct curves of the
block set (direct and final parts of `make blocks` on the coupled and start parts of the committed block sets,
commits e52306e to 7f7698b, whose block-set code is the same, 2026-12-24, extracted core and schematic blocks):

| Corner | Lock band, vctrl | Step at the end of the switch to direct | to direct | to coupled |
|---|---|---|---|---|
| tt | 5, 0.771 V | -9.1 MHz | +0.09 MHz | -0.24 MHz |
| ss_hot | 6, 0.830 V | +4.8 MHz | +0.45 MHz | -0.08 MHz |
| ff_cold | 3, 1.025 V | -35.5 MHz | +0.34 MHz | -0.38 MHz |
| ss_cold | 2, 0.786 V | -1.4 MHz | +0.23 MHz | -0.30 MHz |
| ff_hot | 6, 1.017 V | -0.8 MHz | +2.06 MHz | -1.14 MHz |

## Relock at five corners

Model bench runs of this branch (`signoff sim signoff/armswing.toml model --corner CORNER`, 2026-12-24, extracted core
and schematic blocks, model figures):

| Corner | Commit | Check at the lock point (to direct, to coupled) | relock_us | Worst case |
|---|---|---|---|---|
| tt | 87ccc92 | +0.99 MHz, -1.13 MHz | 2.342 us | band 5, +69.6 MHz from its vmid frequency, from direct |
| ss_hot | 5b950bb | +5.13 MHz, -4.73 MHz | not printed, the check failed | |
| ff_cold | d58c0c6 | +0.35 MHz, -0.39 MHz | 20 us, no relock | band 1, +54.4 MHz, from coupled |
| ss_cold | 5b950bb | +2.77 MHz, -2.86 MHz | 1.446 us | band 2, +46.2 MHz, from direct |
| ff_hot | 7f7698b | +5.21 MHz, -4.31 MHz | not printed, the check failed | |

The tt run read the direct sweeps the same way as the later commits but without the held lead-in read. At tt the
commit before this change (c291d26) printed 2.528 us.

At ff_cold the loop does not relock after a switch from coupled to direct mode with the target at the upper edge of
the window of band 1 (+54.4 MHz from its vmid frequency, at N 31) or band 3 (+67.1 MHz, at N 32). Direct mode runs
29 to 45 MHz below coupled mode in these bands, more at the top of the range, and its curve ends below the target
inside the working range: in the ff_cold block set of this change band 1 reaches +55.8 MHz and band 3 +61.6 MHz above
their vmid frequencies at 1.54 V. After the switch the pump drives vctrl to the end of the range and the loop cannot
lock. This is the mode step of the core at ff_cold (-0.14 to -0.15 of a band span, note on the third resize), which
the direct curves now give at the right size, not a fault of the model.

At ss_hot and ff_hot the model bench stops on the check, while the block sets of both corners pass it. The cause
is in the reads and is not settled. In the ss_hot run the oscillator, held at the lock point in the mode switch run,
ran 5.7 MHz above the coupled curve there in coupled mode (240 to 250 ns) and 10.5 MHz above the direct curve in
direct mode (360 to 370 ns), so both curves read low, by different amounts. Scratch runs of band 6 alone at ss_hot
(one run a mode from the kick, the five points rising, commit 7f7698b) gave a curves' difference at the lock point of
+3.37 MHz with 17 ns holds and -0.71 MHz with 45 ns holds, against the block set's measured step of +4.8 MHz. Longer vctrl holds
therefore do not bring the curves to the measured step. A slow drift after the start, which differs between the runs,
may be the cause, but it was not separated. A scratch run of the whole bench at ss_hot with 25 ns holds stopped on a time step too
small in the peak detector at 989 ns of the coupled reads and gave no figures.

mode_switch_relock therefore has figures at tt, ff_cold and ss_cold from this branch and stays open at ss_hot and
ff_hot.
