# Divider bench time

The divider bench runs one ngspice process for the oscillator-fed runs (band 7 at vctrl = vdd, modes 1 and 0, two
runs of 115 ns at a 4.5 ps step) and one for each of the three sine steps of the div_margin search. A sine step trims
its source in two 3 ns runs and then runs 512 input cycles, 8 fb periods on each side of the n_sel switch. Every
transient runs on KLU, and the sources and the mode are altered in place, because alterparam needs a reset that
reloads the whole deck (commit ef885b1).

The sine steps of the search take 16 time steps an input cycle (`POINTS`), where they took 32. The trims run at the
same step, so the swing they set is the swing of the run that is judged. The delay run that the model and loop benches
use keeps its own 40 steps a cycle, and its deck is unchanged to the byte. The oscillator-fed runs are unchanged.

This halves the work of the search but cuts the bench by only about a quarter, where 40% was wanted because the bench
ran over its 18 minutes at four corners on a slow, fully loaded machine. The oscillator-fed runs were 45% of the bench
and are now more than half of it, and no cut of theirs measured here holds f_vco_max_ghz, and with it f_divided_ghz,
to its printed digits.

## Time

The stage times come from the file times in each run folder, so each includes the start of its ngspice process. The
processor time is user plus system time of the whole `signoff sim` run. The unchanged bench at tt is the run in
build/div_tt (18:41), whose processor time was not recorded.

| Corner, bench | Modes 1 and 0 (s) | Sine steps (s) | Stages (s) | Processor time (s) |
|---|---|---|---|---|
| tt, unchanged | 88 + 84 | 67 + 71 + 73 | 383 | not recorded |
| tt, 16 steps | 105 + 97 | 56 + 47 + 36 | 343 | 350.8 |
| ss_hot, unchanged | 91 + 77 | 64 + 61 + 63 | 355 | 364.7 |
| ss_hot, 16 steps | 82 + 93 | 42 + 48 + 43 | 309 | 317.2 |
| ff_cold, unchanged | 110 + 94 | 79 + 76 + 76 | 434 | 442.5 |
| ff_cold, 16 steps | 115 + 111 | 63 + 46 + 44 | 378 | 388.7 |

Processor time on this machine moves with the other work on it, by more than the change. The oscillator-fed deck is
the same file in both benches and writes the same waveforms to the byte, yet it took 168 to 226 s over these six
runs. The sine decks of tt were therefore also run side by side, old and new at once, with the start-up file that
`signoff sim` writes.

| Sine step at tt | 32 steps (s) | 16 steps (s) |
|---|---|---|
| 1.05 of the top, 5.636 GHz | 71.2 | 37.4 |
| 1.65 of the top, 8.857 GHz | 93.6 | 49.0 |
| 1.95 of the top, 10.467 GHz | 82.6 | 46.9 |
| all three | 247.4 | 133.3 |

The times are the user time of each ngspice process. Side by side the search takes 46% less. The oscillator-fed runs
took 45% to 47% of the unchanged bench in the runs above, so the bench as a whole takes about 25% less processor time
at each of the three corners.

At 1.95 of the top at tt the judged run writes 8299 time points instead of 16 490. The work falls by a little less
than the points, because ngspice's `rusage` counts about 3.8 Newton iterations a time point at 16 steps against 3.55 at
32.

## Figures

At tt, ss_hot and ff_cold every figure the bench prints is the same as the unchanged bench's to every printed digit,
and so are the printed count ranges of every step (N 31 reads 13 to 34 at 1.95 of the top at ss_hot in both).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| div_margin | 1.95 (lower bound) | 1.65 | 1.95 (lower bound) |
| f_vco_max_ghz, f_divided_ghz | 5.36774, 10.4671 | 5.23998, 8.64597 | 5.45909, 10.6452 |
| tank_amplitude_v | 0.900428 | 0.781655 | 1.00502 |
| counts in both modes, N 32 and N 31 | 32 and 31 | 32 and 31 | 32 and 31 |
| mc_settle_ps, mc_settle_cycles | 146.138, 0.196108 | 187.402, 0.245495 | 104.383, 0.142458 |
| mc_glitch_v | 0.0866456 | 0.0818103 | 0.0890542 |
| start_cycles_max | 2 | 2 | 2 |
| prescaler_ma, counters_ma | 5.96515, 0.262125 | 5.90803, 0.257128 | 6.24383, 0.269585 |

The search steps keep their verdicts, their judged counts (6 before the switch, 5 or 6 after) and their start counts.
The coarser step moves the trimmed source and the swing the divider sees. The swing below is the amplitude of the
fundamental fitted to the tank voltage after 5 ns, and the edge shift is the largest move of an fb edge.

| Step | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1.05 of the top | pass, +0.73%, 1.8 ps | pass, +0.89%, 1.7 ps | pass, +0.16%, 2.4 ps |
| 1.65 of the top | pass, +0.09%, 0.7 ps | pass, +1.01%, 0.7 ps | pass, +1.32%, 0.9 ps |
| 1.95 of the top | pass, -0.06%, 0.6 ps | fail, -0.16%, 0.6 ps | pass, -0.07%, 0.7 ps |

The swing moves because the trims read the peak from the time points, which can miss it by up to 1.9% of the swing
at 16 steps a cycle (0.5% at 32), and because under trapezoidal integration at 16 steps the circuit responds as at a
frequency 1.3% higher (0.3% at 32). Trimming at 32 steps and running at 16 leaves the tank 1.2% under the swing of the
32-step run at 1.95 of the top at tt.

## Cuts measured and not taken

| Cut | Finding |
|---|---|
| coarser step in the oscillator-fed runs | 30 steps a cycle instead of 40 lowers the band 7 frequency by 8.1 MHz at tt, the trapezoidal frequency error |
| counting from 5 ns instead of 10 ns | the kicked tank is at full swing by 5 ns at ss_hot, so the runs could end 5 ns earlier (4% of the oscillator-fed time), but f_vco_max_ghz read 0.28 MHz lower at tt and 0.52 MHz lower at ss_hot, which moved f_divided_ghz by 0.6 and 0.9 MHz |
| shorter oscillator windows | at ss_hot mode 0 holds 5 judged counts before the switch and mode 1 holds 5 after it, where 5 are needed |
| one mode over a shorter run | mode 0 gives mc_glitch_v at all three corners and mc_settle_ps at tt, and both modes need their own judged counts |
| shorter sine runs | after the switch the steps hold 5, 6 and 5 judged counts at every corner, and before it 6 |
| 12 steps a cycle in the sine runs | 1.95 of the top at tt still passes (trims at 32 steps), but the trims could miss the peak by up to 3.4% of the swing |
| reltol 2e-3 | 3.37 Newton iterations a time point over the first 35 ns of mode 1 at tt, against 3.45 over the first 20 ns with the default |
| device bypass (`bypass=1`) | 20% less analysis time over 25 ns of the oscillator-fed run at commit c291d26, but the prescaler current moved from 5.992 to 6.059 mA (1.1%) |
| one trim instead of two | at 8.86 and 10.47 GHz the first trim leaves the tank 6.4% and 8.3% under the wanted swing (commit c291d26) |

## Runs

The benches were run with `signoff sim signoff/armswing.toml divider --corner CORNER` on 2026-12-25, with the
extracted oscillator core and every other cell's schematic, as the bench uses them. The unchanged bench is that of
commit 9ad0d95 (build/hdiv_base_ss_hot and build/hdiv_base_ff_cold, and at tt the run already in build/div_tt, whose
decks are those the commit writes). The changed bench is the uncommitted tree on top of commit 9ad0d95
(build/hdiv_final_tt, build/hdiv_final_ss_hot and build/hdiv_final_ff_cold). Other benches shared the 8 cores
throughout. Counting from 5 ns, with 16 steps in the search, was run as a whole bench at tt and ss_hot
(build/hdiv_new_tt and build/hdiv_new_ss_hot). The step studies ran the saved decks of those folders in ngspice alone,
with the start-up file that `signoff sim` writes.

ss_cold and ff_hot were not run with this change. At ss_cold the search of commit ef885b1 failed at 1.65 and at the
bisection step 1.35 (N 31 read 29 to 30 there), which is the kind of step whose verdict can hang on the time step.
