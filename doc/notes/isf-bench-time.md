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
