# Oscillator bench started in direct mode, and its run time

The controller starts the core in direct mode and switches to coupled mode only once amp_ok asserts. The oscillator
bench now starts every staircase the same way. The sweep starts from the kick in direct mode in band 0 at the bottom
of the vctrl range, reads the direct amplitude of all eight bands in Gray order (0, 1, 3, 2, 6, 7, 5, 4), switches to
coupled mode in band 4 with band and vctrl kept, and retraces the bands in coupled mode. A staircase whose first point
is in coupled mode (`frequencies()` and `tuning_curve()`, which the model and loop benches call) first runs 30 ns in
direct mode at that point, and `settled()` switches to coupled mode 30 ns into its run and then holds `stop` in
coupled mode. This replaces the order, the first hold and the counters load described in the note Oscillator bench
reads, loads and run time.

## Failure: coupled-mode start from a kick

The earlier sweep started the tank in coupled mode from a charge kick. On the extracted core band 0 did not start that
way at ss_hot and ss_cold, so the bench read band 7 alone there (Tank capacitance of the resized vco_core layout,
section "Core bench on this extraction"). The fix is the direct-mode start above.

## Failure: frequencies read from a silent tank

The start in direct mode does not save coupled mode at ss_cold. In a scratch run at ss_cold (extracted core with the
other blocks from their schematics, commit 5987dfe with the bench's new deck, 2026-12-23) band 0 reached 0.99 V in
direct mode, and 50 ns after the switch to coupled mode its amplitude was 6.5 mV. The crossings of the silent tank
then gave 3.907 GHz at 0.3 mV. Bands 4, 5, 2, 3 and 1 died the same way, band 7 restarted by itself at 1.45 V and
band 6 held.

A read now counts as oscillating only if its amplitude is at least 20 mV and the second half of the 7 ns read window
keeps at least 90% of the first half's amplitude. Any other read has zero amplitude and no frequency. `frequencies()`,
`tuning_curve()` and `settled()` raise an error that names the point. The sweep prints each such point, gives the
direct and coupled amplitude margins zero for it, leaves out the tuning, Kvco and triode figures when any coupled
point is dead (their rows are then not measured), and still prints the direct-mode and start figures. A first
threshold of 98% with 12 ns direct holds marked a direct read at ss_cold as dead (commit d2c131c, 2026-12-23), which
had lost 5% between the halves 12 ns after bit 1 fell. That the core does not hold coupled mode at ss_cold is a
design failure of the core, not of the bench.

## Hold times

The holds come from one long staircase at tt and ss_cold (same scratch run), each step held 40 ns, and the switch to
coupled mode 200 ns. Each figure is the distance from the step's last value.

| Step | Hold | Settling seen |
|---|---|---|
| Direct start from the kick | 30 ns | amplitude within 0.6% after 5 ns at tt and 0.9% after 8 ns at ss_cold |
| Band change in direct mode (sweep only) | 15 ns | amplitude within 0.6% at 15 ns, the worst when bit 1 falls |
| Switch to coupled mode | 100 ns | frequency 3.2 MHz low at 40 ns, 1.0 MHz at 100 ns, 0.2 MHz at 150 ns; amplitude 5% high at 40 ns, 0.5% at 100 ns |
| Band change and vctrl step in coupled mode | 20, 32 and 17 ns | as before |

The coupled order and its holds were later replaced (note Oscillator bench band ends read after a vctrl step): the
switch to coupled mode is held 200 ns, band changes by the highest bit that switches, and no band end of bands 1 to 6
is read after a step across the vctrl range.

The direct reads of the sweep need the amplitude only, so their holds are shorter than those of a frequency read,
which keeps 45 ns for a first point in direct mode. The bench prints the largest amplitude change between the halves
of a direct read as direct_settle_pct, beside settle_drift_mhz for the coupled reads.

## Reads kept

Only bands 0 and 7 are read at all five vctrl values, because the Kvco rows judge those two. Bands 1 to 6 are read at
the two ends of the range, which give their span for the overlap. kvco_bN and kvco_least_bN are therefore printed for
bands 0 and 7 only, kvco_least_mhz_v is the least of those two (the gain falls with frequency, so band 0 sets it), and
lock_band interpolates linearly between the ends. The tuning curve plot shows two points for the middle bands.

## Loads and thresholds

The counters behind the prescaler stand as 68 fF on pout, and mc is held low, as the counters hold it at N = 32. The
capacitance comes from an AC run at 1 GHz of the counters cell alone, with pout at 13 DC levels from 0 to vdd, n_sel
at vdd, refb_out at 0 and the deck's 15 fF and 5 fF on fb and clk. It read 62 to 79 fF at tt and 59 to 69 fF at
ss_cold, and 68.0 and 63.4 fF as the mean over the swing. On an eight-point staircase through the bands at vmid
(220 ns, tt) the full deck took 147 s and the capacitor 86 s, and the frequencies differed by 0.003 to 0.026 MHz.

The amp_ok thresholds are bisected in one peak detector deck for each amp_sel, in 0.34 to 0.54 V and 0.41 to 0.61 V,
5 runs each to 6 mV, and the peakdet bench's wide bracket is searched only if a threshold lies at a bound. The
thresholds were 0.460 and 0.546 V at tt and 0.417 and 0.495 V at ss_cold. The start run steps at 8 ps, because it
reads times: start_ns was 208.32 ns at both steps at tt and 205.70 ns at ss_cold, and swing_ns moved from 47.3 to
47.7 ns and from 76.5 to 71.7 ns.

## Run time

| Part | Before | After |
|---|---|---|
| Sweep staircase | 973 ns simulated, past the 20-minute limit at tt in the CI run of commit 5987dfe | 661 ns, 272 s |
| Threshold search | 16 runs, 174 s | 10 runs, 100 s |
| Start run | 84 s at 4 ps | 57 s at 8 ps |
| Whole bench at tt | not finished | 7.2 min |
| Whole bench at ss_cold | not finished | 7.2 min |

The times after are `signoff sim` runs of commit fda71b3 at tt and ss_cold side by side (2026-12-23), on the
shared machine at a load of about 6. The times before come from the CI run and from scratch runs of the parts at tt.
The bench stays under its 10 minutes a corner here, but over the 6 to 7 minutes aimed at for tt.

## Figures of the same runs

Extracted core with the other blocks from their schematics.

| Figure | tt | ss_cold |
|---|---|---|
| f_low_ghz | 4.444 | not measured |
| f_high_ghz | 5.231 | not measured |
| band_overlap_pct | 16.4 | not measured |
| kvco_b0_mhz_v, kvco_b7_mhz_v | 125.3, 173.5 | not measured |
| direct_start_margin | 2.17 | 2.37 |
| coupled_amp_margin | 1.22 | 0 |
| vgd_margin_v | 0.212 | not measured |
| start_ns | 207.9 | 205.5 |
| settle_drift_mhz | 1.41 | not measured |
| direct_settle_pct | 0.93 | 0.82 |

At ss_cold every coupled point of bands 0 to 5 and band 6 at 0.35 V does not oscillate, so coupled_mode_accepted
reads 0 and the tuning rows are not measured. At tt band_overlap and kvco_vmid_lowest_band are missed by the core.
