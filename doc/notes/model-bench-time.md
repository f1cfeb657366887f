# Model bench time with every band judged

The model bench judges the bandwidth and margin rows over every band's selection window, so it reads all eight
coupled tuning curves at each corner, then runs the mode switch, the ISF estimate and the smaller block runs. At
commit c952da4 it took 41.9 minutes at tt. It now takes 15.7 minutes there, against a budget of 10.

## Changes

- The tuning reads and the mode switch run on benches/mode_switch.sp, the oscillator with its bias, buffer, prescaler,
  peak detector and loop filter, and the counters replaced by their estimated 60 fF input with mc held low. The vco
  bench's deck carries the transistor counters, which make each nanosecond about 1.8 times slower. Both decks were
  stepped through the same nine points with the same holds at tt (bands 6 and 7 coupled at 0.597, 0.897 and
  1.097 V, band 7 direct at the same points). The reads agree to 0.07 MHz or better, and the runs took 211 s and
  374 s.
- Every run starts in direct mode, because at ss_hot and ss_cold the low bands do not start in coupled mode from the
  kick (layout note on the fixed tank). A switch to coupled mode moves the frequency for longer than a band change.
  In a 500 ns mode switch run at band 4, 0.805 V at tt, the change after the switch to coupled was still 5.2 MHz from
  its final value after 15 ns, 0.6 MHz after 143 ns and 0.3 MHz after 159 ns, and after the switch back to direct
  0.47 MHz after 95 ns and 0.13 MHz after 119 ns. The direct frequency read from 80 to 100 ns lay 0.15 MHz from the
  one at the end of the run. The holds are 100 ns for the start, 150 ns after a switch to coupled and 120 ns after a
  switch to direct, and the mode switch run uses the same three.
- The eight coupled curves run in one transient of 970 ns, since on this deck they stay well inside the 30 minutes
  the run is given.
- The direct curves of the chosen bands follow the mode switch in the same run, the lock band first, which saves one
  start. At tt that run is 553 ns.
- A read whose differential peak is under 20 mV stops the bench with its band, vctrl and mode. Without it a tank
  ringing out gave frequencies near 3.9 GHz and the bench stopped later on a curve that did not rise.
- The ISF estimate runs its kicks 11 cycles apart (note "isf bench time").
- Each stage prints its time.

## Run times

Both runs are `signoff sim signoff/armswing.toml model --corner tt` on this machine, model figures from the extracted
core and schematic blocks, 2026-12-23. The first ran on commit c952da4 with a load average of 2 to 7, the second on
commit b0704d5 beside one other model bench and the work of three other helpers (load average about 8).

| Stage | c952da4 | b0704d5 |
|---|---|---|
| pump sweep of the codes used | 27 s | 11 s |
| coupled reads of eight bands, five reads each | 616 s and 646 s (two runs) | 416 s (one run) |
| divider delay | 153 s | 80 s |
| gate loads | 7 s | 5 s |
| direct reads of the chosen bands | 201 s | in the mode switch run |
| mode switch (and direct reads) | 431 s | 228 s |
| relock model | in the mode switch | 16 s |
| ripple, static phase error runs, pump noise | 77 s | 44 s |
| ISF estimate | 335 s | 142 s |
| whole bench | 41.9 min | 15.7 min |

The pump, divider, gate-load and ripple runs did not change, so their drop shows how much lighter the load was.
The commit d663d80, with a separate direct run, took 16.4 minutes under the same load.

## Figures at tt

The second run printed bw_low_mhz 0, bw_high_mhz 2.049, pm_deg 61.0, relock_us 20 and ref_spur_dbc -78.3. The
first run, on the same curves with a separate direct run, printed the same bandwidth, margin and spur, and relock times
within 0.04 us. bw_low_mhz is 0 because the top of band 1 at 1.45 V lies below the top of its selection window
(4.6298 GHz at N 31), and bands 3 and 5 miss their window tops the same way. relock_us is 20 because the loop does
not relock at the top edge of band 4's window (+54.5 MHz from its vmid frequency at N 31), which direct mode cannot
reach. No jitter figure was printed, because the ISF estimate at band 6, 0.556 V stops on the vb loading check (note
"isf bench stopped at tt by the vb loading of the resized core"). The bench then exits non-zero, as a command bench
must when a simulation fails, and signoff takes no figure from such a run, so every model row at tt stands as not
measured until that check passes.

## Other corners

| Corner | Commit | Time | Result |
|---|---|---|---|
| ff_cold | b0704d5 | 16.5 min | every row printed: bw_low_mhz 0, bw_high_mhz 2.047, pm_deg 18.0, relock_us 20, ref_spur_dbc -77.6, jitter_ps 6.41 |
| ss_cold | d663d80 | 7.1 min | stopped after the coupled reads |
| ss_hot | b0704d5 | 6.5 min | stopped after the coupled reads, 20 of 41 reads without oscillation |
| ff_hot | 9f0b05b | 8.0 min | loop figures printed (bw_low_mhz 0, bw_high_mhz 1.604, pm_deg 64.3), then stopped: band 7 tops out at 4.974 GHz |

At ss_cold and ss_hot the oscillator starts in direct mode at band 0 (0.99 V and 0.74 V differential peak) but stops
within the 150 ns after the switch to coupled mode. At ss_cold coupled mode runs again only in bands 6, 7 and 4 at
the upper part of the vctrl range, and at ss_hot from band 6 on, with band 2 under 20 mV. The bench can give no
coupled curve there until the core holds coupled mode in every band. At ff_hot no band reaches 5.000 GHz, so the bench
stopped on the lock point at commit d663d80 after 6.8 minutes. It now prints the loop figures first and names the
relock, spur and noise sections as not run, but still exits non-zero, so signoff records none of the figures. At ff_cold several bands cannot reach their window tops inside the working range, and the least margin, 18 deg,
falls at band 6 near the top of the range, where its Kvco is 3.5 MHz/V.

## What is left

The coupled reads (about 420 s), the mode switch run (about 230 s), the ISF estimate (about 140 s) and the divider
delay (about 80 s) still exceed 10 minutes together. Each band costs a 20 or 32 ns change and four 17 ns vctrl holds,
and the direct start with its switch to coupled costs 250 ns a run. Candidates are fewer reads in bands whose window
lies inside the inner reads, a divider delay run with fewer settling cycles, and a mode switch that is read from
the start of the coupled staircase, whose first band could be the lock band.

## One staircase on the oscillator deck

The model bench no longer carries its own staircase. Its coupled reads, the mode switch run and the direct reads go
through the oscillator bench's staircase on benches/vco.sp, with the model's own holds passed as arguments (start
100 ns, switch to coupled 150 ns, switch back to direct 120 ns, band change 20 ns, falling band bit 32 ns, vctrl step
17 ns). benches/mode_switch.sp was removed. The model's runs therefore see the measured 68 fF counter load instead
of 60 fF, amp_sel at 0 instead of vdd, and the zero-volt ammeter in series with the varactor gates. A read is refused
by the oscillator bench's rule (at least 20 mV and at least 90% of the first half's amplitude kept in the second half
of the read), which replaced the model's 20 mV floor. The staircase start in direct mode is no longer checked, since
it is not read.

Both runs below are `signoff sim signoff/armswing.toml model --corner tt` on 2026-12-24 with the extracted core and
the other blocks from their schematics. The run before is commit bce68cb, the run after commit 8c0236d. They ran one
after the other beside other helpers' oscillator benches (load average 5 to 8). The run before printed the
same figures as the clean-clone CI run of commit 4207fe1.

| Figure | bce68cb | 8c0236d |
|---|---|---|
| bw_low_mhz | 1.3317 | 1.3304 |
| bw_high_mhz | 2.8078 | 2.8118 |
| pm_deg | 68.548 | 68.544 |
| relock_us | 2.7648 | 2.7648 |
| ref_spur_dbc | -70.192 | -70.180 |
| jitter_ps | 0.68687 | 0.68710 |
| coupled reads | 381 s | 438 s |
| mode switch and direct reads | 271 s | 258 s |
| whole bench | 17.0 min | 17.0 min |

The 40 coupled reads moved by 0.002 to 0.098 MHz, all downward (mean 0.023 MHz), and their amplitudes by less than
0.05%. The heavier counter load is the likely cause, but it was not separated from amp_sel and the ammeter. The
coupled run now writes six waves instead of two (31 MB against 13 MB). Its reads took 57 s longer, while the mode
switch run took 13 s less, and the whole bench the same 17.0 minutes. The two runs did not see equal load, so these
differences do not show a cost of the deck. model_agreement comes from the loop bench, which was not run for this change.

The oscillator bench at tt on commit 8c0236d took 484 s and printed the figures of the CI run of commit 4207fe1 to
the last digit given there (direct_start_margin 2.242, kvco_b0_mhz_v 204.2, kvco_b7_mhz_v 297.9, coupled_amp_margin
1.340, start_ns 207.9), with f_low_ghz 4.466, f_high_ghz 5.355 and band_overlap_pct 48.1. It ran beside the model
bench above. Its holds, waves and deck did not change, only the title line of the staircase deck.

## Direct reads on the coupled grid

The relock model now reads the direct curves at the five vctrl points of the coupled curves instead of three, adds
the lock band if the search cannot choose it, and sweeps each band the way the coupled reads sweep it, with a held
lead-in read where a sweep starts away from the vctrl before it. This lengthens the mode switch run. Its cost was
offset in part by starting the coupled reads 45 ns after the kick instead of 100 ns, which moved the 40 coupled reads
at tt by 0.06 MHz at most (mean +0.007 MHz). Each stage now prints its processor time beside its wall time, because
the wall time follows the load of the other helpers.

Both runs are `signoff sim signoff/armswing.toml model --corner tt` on 2026-12-24 with the extracted core and
schematic blocks, at a load average of 8 to 12. The run before is commit c291d26, which printed wall times only, with
its processor time from `time`. The run after is commit 87ccc92, the same as the branch at tt but for the held lead-in
read (17 ns more).

| Stage (wall s, processor s) | c291d26 | 87ccc92 |
|---|---|---|
| pump sweep | 55 | 56, 52 |
| coupled reads | 579 | 474, 379 |
| divider delay | 90 | 109, 86 |
| gate loads | 5 | 6, 6 |
| mode switch and direct reads | 290 | 446, 314 |
| relock model | 8 | 9, 8 |
| spur section | 12 | 12, 10 |
| noise section (ISF estimate) | 189 | 182 (152), 178 (151) |
| whole bench | 20.5 min, 16.8 min | 21.6 min, 17.3 min |

| Figure at tt | c291d26 | 87ccc92 |
|---|---|---|
| bw_low_mhz | 1.3598 | 1.3621 |
| bw_high_mhz | 2.9468 | 2.9462 |
| pm_deg | 68.261 | 68.262 |
| ref_spur_dbc | -75.752 | -75.760 |
| jitter_ps | 0.6931 | 0.6945 |
| relock_us | 2.528 | 2.342 |

The length of the two staircases at each corner, from the bands that the runs of this branch read:

| Corner | Coupled reads | Mode switch and direct reads | Together |
|---|---|---|---|
| tt | 970 to 915 ns | 553 to 672 ns | +64 ns |
| ss_hot | 970 to 915 ns | 553 to 689 ns | +81 ns |
| ff_cold | 970 to 915 ns | 487 to 572 ns | +30 ns |

These runs took 0.39 to 0.49 processor seconds a simulated nanosecond, so the branch adds about 0.2 to 0.6 minutes a
corner. Projected on the CI run of commit d0e9078, the bench goes from 16.9 to 17.4 minutes at tt, 16.5 to 17.1 at
ss_hot and 17.7 to 17.9 at ff_cold.
The whole bench of this branch took 17.1 processor minutes at ff_cold, 16.2 at ss_cold, and 15.9 at ss_hot and 15.1
at ff_hot, where it stopped on the mode step check before the relock model (under a minute of it). ss_cold and
ff_hot were not projected stage by stage.

## Attempts on the staircase's cost

Scratch runs at tt outside the bench (2026-12-24, commit 5b950bb, the corner's header and netlist from the run above):
bands 5 and 4 in coupled mode at the model's five vctrl points, band 5 rising and band 4 falling, each started 45 ns
after the kick and switched to coupled mode for 150 ns.

| Run | vctrl hold | Simulated | Processor time | Reads against the 45 ns hold |
|---|---|---|---|---|
| R | 45 ns | 587 ns | 197 s | |
| P | 17 ns | 363 ns | 134 s | rising reads 1.6 to 8.9 MHz low, falling reads 2.5 to 5.0 MHz high, the first read of each band within 0.4 MHz |
| E | 10 ns, each vctrl step driven 100% past its value for 2.3 ns (a 3.3 ns time constant) | 307 ns | 110 s | rising reads 1.7 to 12.3 MHz low, falling reads from 1.9 MHz low to 5.9 MHz high |
| NP | 17 ns, prescaler replaced by 20 fF on each tank node | 363 ns | 81 s | not comparable (+69 MHz) |

A shorter vctrl hold does not work with this drive. The frequency settles with a time constant near 5 ns and a slower
tail, longer than R3 with C3 and the gate load (2.5 ns at 1.45 V at tt), so a step shaped for 3.3 ns leaves more
error than the plain 17 ns hold. The 17 ns reads themselves lie several MHz from the 45 ns ones, more than the 1 MHz
that the model description gives. Part of that is a slow drift: the reads of run P lie 3.8 to 5.9 MHz below the reads of
the same bands in the bench's coupled run, where they come 500 ns later.

The prescaler costs about 40% of the staircase's processor time. A staircase deck with the prescaler replaced by its
measured input load, checked against the full deck as the counters' 68 fF was, would take about 4.5 minutes a corner off
the coupled reads and the mode switch run. That deck belongs to the oscillator bench and was not changed here.

The coupled reads now run in two halves side by side, beside the divider delay, and the last three sections' runs
side by side (note CI run past its time limit).
