# isf bench time

The isf bench took 8.6 minutes at tt against its 5-minute budget. Two changes bring it to 5.2 minutes on this machine.

- The lock band is found by bisection over the band code, two bands to a probe run, instead of probing all eight.
  At tt it reads bands 3 and 4, then 5 and 6, and takes band 5 as before.
- The kicks are 11 cycles apart with the first 7 crossings after each left out, instead of 12 and 8, which shortens
  each of the four 140 ns transients by 8%. Eleven is the least spacing that keeps three clean crossings after the
  guard that drops a crossing just before a kick.

Both figures below are at tt on the extracted core with schematic blocks, on 2026-12-23 while the model bench and
other work shared the machine (load average about 8). The "before" run is `signoff sim signoff/armswing.toml isf
--corner tt` of commit b9bca1f, which stopped after the coupled-mode noise run (see the note on the vb loading at
tt), so its direct-mode steps come from a probe of the same code run beside it. The "after" run is the bench of commit
d663d80 run through a probe that widens the vb loading check to 10% so that it runs through. That setting affects no
time or ISF figure.

| Step | Before (s) | After (s) |
|---|---|---|
| band and vctrl probes | 60 | 27 |
| coupled mode: unkicked and pushing runs, kicked run, noise | 85, 65, 31 | 62, 52, 26 |
| direct mode: unkicked and pushing runs, kicked run, noise | 159 in all | 64, 61, 21 |
| whole bench | about 400 | 313 |

The shorter spacing was compared on the kicks of one run. Reading the spacing-12 run of the same lock point (band 5,
1.258 V) through windows cut to 11 cycles with 7 crossings left out moves the rms ISF by -0.024 dB and c0 by
-0.14 dB. The real spacing-11 run gives an rms ISF of 0.8055 and c0 of 0.5598 against 0.8070 and 0.5645, and with the
noise sources of the "after" run the two ISFs give the following estimates in dBc/Hz.

| ISF | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|
| spacing 12, 8 left out | -35.03 | -80.09 | -110.80 |
| spacing 11, 7 left out | -35.04 | -80.10 | -110.82 |

Direct mode moves from -110.86 to -110.92 dBc/Hz at 1 MHz between the two spacings.

Two other cuts were measured and not taken. Taking the coupled-mode ISF for direct mode would save the direct-mode
kicked run (61 s) but moves the direct figure at 1 MHz from -110.86 to -112.52 dBc/Hz, because the direct ISF has an
rms of 0.916 and c0 of 0.913 against 0.807 and 0.565 coupled. Fewer bias points would save little, because the six
take 21 to 26 s a mode. The four transients now take 76% of the bench, and the next step would be fewer of them.

## KLU, against a budget of 4 minutes

The budget is now 4 minutes a corner, and the bench took 4.9 to 5.5 minutes a corner in the CI run of commit d0e9078.
Its transients now run on KLU, and the noise run keeps the sparse solver, which `.options` in the deck selects for
each run (commit 585fc42). No other cut leaves the figures in place, so the bench stays over its budget.

The decks of the bench runs at tt of commit c291d26 and of the code of commit 585fc42 were run again side by side,
stage after stage, on 2026-12-24 with a load average of about 9. The table gives the user CPU time of each ngspice
process. The netlists are the extracted core and every other cell's schematic.

| Process | c291d26 | 585fc42 |
|---|---|---|
| band probes (two runs) and vctrl probe | 23.2 s | 21.3 s |
| coupled mode: unkicked and pushing runs, kicked run | 47.3 s, 47.9 s | 42.7 s, 42.5 s |
| coupled-mode noise | 10.7 s | 12.3 s |
| direct mode: unkicked and pushing runs, kicked run | 54.0 s, 49.2 s | 48.5 s, 44.1 s |
| direct-mode noise | 8.1 s | 9.1 s |
| all | 240 s | 220 s |

The noise runs use the sparse solver in both, so their difference shows the spread of this measure. KLU saves about
10% on each transient and 8% on the bench. Run whole through `signoff sim`, the bench took 399 s at commit c291d26 and
309 s at commit 585fc42 in wall-clock time, but the load changed between the two runs.

Every figure the bench prints at tt is the same to every printed digit, among them pn_1mhz_dbc -106.42, pn_10khz_dbc
-35.865, pn_100khz_dbc -77.257, the groups at 1 MHz (tank -113.19, gate -115.45, vb -108.61, tail -118.56),
pn_direct_1mhz_dbc -111.56, isf_rms 0.77344, isf_c0 0.45347 and pushing_mhz_ma -58.509. Over every offset the two
estimates differ by at most 0.0002 dB in coupled mode and less than 0.000001 dB in direct mode.

A spacing of 10 cycles with 6 crossings left out would shorten each transient by about 9%. Reading the spacing-11 run
of commit 585fc42 at tt with 6 crossings left out and the last crossing of each window dropped, which keeps the
windows as long as a spacing of 10 would, moves the figures as follows. It was not taken.

| Figure | 11 cycles, 7 left out | as 10 cycles, 6 left out |
|---|---|---|
| coupled mode at 1 MHz, 100 kHz, 10 kHz | -106.42, -77.26, -35.87 dBc/Hz | -106.80, -77.58, -35.92 dBc/Hz |
| vb group at 1 MHz | -108.61 dBc/Hz | -109.10 dBc/Hz |
| rms ISF, c0 | 0.7734, 0.4535 | 0.7734, 0.4456 |
| direct mode at 1 MHz | -111.56 dBc/Hz | -111.75 dBc/Hz |

The bench was also run at ss_cold and ff_hot on 2026-12-24, at ss_cold on commit 585fc42 with the divider changes of
commit ef885b1 not yet committed (the isf bench reads none of their files), at ff_hot on commit ef885b1. Every figure
equals the CI run of commit d0e9078 to the digits that run's table shows.

| Figure | ss_cold | ff_hot |
|---|---|---|
| band, vctrl | 2, 0.854 V | 6, 0.917 V |
| carrier, differential peak | 5.030 GHz, 0.933 V | 4.998 GHz, 0.597 V |
| rms ISF, c0 | 0.761, 0.014 | 0.805, 0.533 |
| pushing | 44.4 MHz/mA | -59.1 MHz/mA |
| coupled mode at 10 kHz, 100 kHz, 1 MHz | -34.47, -71.08, -101.86 dBc/Hz | -39.35, -80.08, -106.21 dBc/Hz |
| tank, gate, vb and tail groups at 1 MHz | -115.85, -110.24, -102.81, -121.08 dBc/Hz | -109.23, -117.06, -110.56, -119.09 dBc/Hz |
| direct mode at 1 MHz | -110.76 dBc/Hz | -110.83 dBc/Hz |
| coupled and direct power | 5.07, 5.42 mW | 6.00, 6.27 mW |
| bench wall-clock time, load average 9 to 10 | 349 s | 308 s |

The CI times of commit d0e9078 scaled by the 8% saved give the following projection, 23.6 bench-minutes over the five
corners against a budget of 20.

| Corner | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| CI, commit d0e9078 | 5.2 min | 4.9 min | 5.5 min | 5.1 min | 5.0 min |
| projected with KLU | 4.8 min | 4.5 min | 5.0 min | 4.7 min | 4.6 min |

## Direct mode outside the sign-off

The sign-off no longer runs the direct-mode estimate, which saves its unkicked and pushing runs, its kicked run and its
noise run at every corner. `make isf-direct` runs it beside the coupled estimate at the five corners, one after
another. Its run on the tree of commit 5f850e3 on 2026-12-25, with a load average of about 8 to 9, took the following
wall-clock times, of which the direct-mode part is 40 to 50%. That part is read from the file times of the ngspice
logs, from the end of the coupled-mode noise run to the end of the direct-mode noise run, and the whole bench is the
`minutes` of its record.

| Corner | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| direct-mode part | 5.9 min | 5.0 min | 5.5 min | 4.9 min | 3.5 min |
| whole bench with direct mode | 11.9 min | 11.4 min | 12.4 min | 11.9 min | 8.8 min |
