# Divider bench time

The divider bench took 7.1 to 8.3 minutes a corner in the CI run of commit d0e9078, against a budget of 4 minutes.
Two changes that leave every figure as it was cut its ngspice time by 20%. That is not enough, and the bench stays over
its budget. Nearly all of the rest is set by the number of judged counts and the three steps of the search.

## Where the time goes

The bench runs one ngspice process for the oscillator-fed runs and one for each sine step of the search. The table
gives the user CPU time of each process at tt. The decks of the bench runs of commit c291d26 and of the code of commit
ef885b1 were run again side by side, stage after stage, on 2026-12-24 with a load average of about 8, so that both saw
the same load. The netlists are the extracted core and every other cell's schematic.

| Process | Simulated | c291d26 | ef885b1 |
|---|---|---|---|
| oscillator-fed runs, modes 1 and 0 | two runs of 115 ns, 4.5 ps step | 181 s | 148 s |
| sine step at 1.05 of the top (5.64 GHz) | two 3 ns trims, then 512 input cycles (91 ns) | 68 s | 55 s |
| sine step at 1.65 of the top (8.86 GHz) | the same, 58 ns | 65 s | 52 s |
| sine step at 1.95 of the top (10.47 GHz) | the same, 49 ns | 69 s | 53 s |
| all | | 383 s | 308 s |

The whole bench, run through `signoff sim signoff/armswing.toml divider --corner tt`, took 504 s at commit c291d26 and
466 s on the code of commit ef885b1 in wall-clock time. The load average rose from about 9 to about 10 between the two,
so the side-by-side figures above are the measure of the change.

## Changes

- Every transient runs on KLU. Both decks run transients only, and KLU is unsafe only for .noise.
- The sine deck changed the source amplitude, the frequency and the n_sel switch with alterparam, and each alterparam
  needs a reset, which reloads and parses the whole deck (about 3 s each, four loads a step). The sources are now
  altered in place (`alter @vsp[sin]`, `@vsn[sin]` and `@vnsel[pwl]`), and the oscillator deck alters vmode and has the
  switch time written into its n_sel source. Run with the signoff start-up file, the first trim of the 8.86 GHz step
  gives the same tank peak both ways (0.5487121 V).

## Figures before and after

At tt every figure the bench prints is the same to every printed digit. The trimmed source amplitudes and the supply
currents of every run agree as printed, and the saved waveforms differ by at most 0.36 mV.

| Figure | c291d26 | ef885b1 |
|---|---|---|
| div_margin | 1.95 (lower bound) | 1.95 (lower bound) |
| f_vco_max_ghz, f_divided_ghz | 5.36774, 10.4671 | 5.36774, 10.4671 |
| tank_amplitude_v | 0.900428 | 0.900428 |
| counts in both modes, N 32 and N 31 | 32 and 31 | 32 and 31 |
| mc_settle_ps, mc_settle_cycles | 146.138, 0.196108 | 146.138, 0.196108 |
| mc_glitch_v | 0.0866456 | 0.0866456 |
| start_cycles_max | 2 | 2 |
| prescaler_ma, counters_ma | 5.96515, 0.262125 | 5.96515, 0.262125 |

## Cuts measured and not taken

| Cut | Finding |
|---|---|
| device bypass (`bypass=1`) | 20% less analysis time over 25 ns of the oscillator-fed run, but the prescaler current moved from 5.992 to 6.059 mA (1.1%) |
| one trim instead of two | at 8.86 and 10.47 GHz the first trim leaves the tank 6.4% and 8.3% under the wanted swing |
| shorter oscillator windows | each window holds 6 judged counts at tt and ss_cold where 5 are needed, and the band 7 top at ss_hot (5.24 GHz) leaves about 8.6 fb periods in a window, so one period less can fail the oscillator-fed check |
| shorter sine runs | after the n_sel switch the three steps hold 7, 8 and 7 counts, where 2 skipped and 5 judged need 7 |
| fewer search steps | the figure is the highest step that divides, so a step less changes div_margin |

The bypass figures come from the first 25 ns of the oscillator-fed deck at tt, run with and without the option, and the
others from the bench runs in this note. A coarser time step was not tried, because the frequency of an LC tank under
trap integration moves with the step.

## ss_cold and ff_hot

The bench of commit ef885b1 was run at ss_cold and ff_hot on 2026-12-24 with a load average of 9 to 10. Every figure
equals the CI run of commit d0e9078 and the note "Divider margin at ff_hot" to the digits they show. At ss_cold the
step at 1.65 of the top fails (N 31 reads 9 to 50) and so does the bisection at 1.35 (29 to 30), so the search still
makes three sine steps.

| Figure | ss_cold | ff_hot |
|---|---|---|
| band 7 top, coupled peak | 5.60097 GHz, 0.921742 V | 5.15069 GHz, 0.636469 V |
| direct mode | 5.5683 GHz, 1.181 V | 5.1439 GHz, 0.915 V |
| div_margin | 1.05 | 1.95 (lower bound) |
| counts in both modes | 32 and 31 | 32 and 31 |
| mc_settle_ps, mc_settle_cycles | 183.93, 0.257546 | 147.173, 0.189511 |
| mc_glitch_v | 0.0895816 | 0.0706642 |
| start_cycles_max | 1 | 2 |
| prescaler_ma, counters_ma | 6.0257, 0.243898 | 5.857, 0.264255 |
| bench wall-clock time | 471 s | 384 s |

## Projection

The CI times of commit d0e9078 scaled by the CPU time saved at tt (308 s for 383 s) give the following, 31.1
bench-minutes over the five corners against a budget of 20.

| Corner | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| CI, commit d0e9078 | 7.1 min | 7.4 min | 8.3 min | 8.3 min | 7.5 min |
| projected | 5.7 min | 6.0 min | 6.7 min | 6.7 min | 6.0 min |
