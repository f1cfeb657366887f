# isf bench stopped at tt by the vb loading of the resized core

On the resized core the isf bench stops at tt after the coupled-mode noise run with "freeing the vb nets lowers the
baseband noise of the tank". The run was `signoff sim signoff/armswing.toml isf --corner tt` on commit b9bca1f,
2026-12-23, extracted core and schematic blocks, lock point band 5 at 1.258 V.

The vb group is the rise of the tank noise when the vb inductor is opened after the gate inductors. At 31.6 MHz it
comes out negative on one tank side at four of the six bias points (tank_n at points 1 and 2, tank_p at points 4 and
5), by 5.6% of the density with vb free, against the 5% tolerance. The drop is 0.8% at 100 MHz. At 10 MHz and below
the step is positive, 25% of the tank density at 10 MHz and 73% to 99% at 3.2 MHz and below, so the drop is the
loading of the freed vb node and not a fixture that lost a source.

| Bias point | Side | vb step at 31.6 MHz | at 100 MHz | at 3.2 MHz |
|---|---|---|---|---|
| 1, 2 | tank_n | -5.6%, -5.5% | -0.8% | +73% |
| 4, 5 | tank_p | -5.6%, -5.4% | -0.8% | +73% |
| 0, 3 | both | -0.6% | 0.0% | +47% |

Nothing was changed here. The tolerance is a check of the fixtures, and raising it or limiting it to the offsets where
the vb group matters would ease it, so it is left for review. A fixture whose loading does not
change with the held nets (a current probe in series with vb rather than a source through an inductor) would remove
the loading term itself. Until then the isf bench gives no figure at tt. The model bench stops at
tt for the same reason: its own estimate at band 6, 0.556 V drops by 5.5% at the same points and frequency (model
bench of commits d663d80 and b0704d5, 2026-12-23), and since the bench then exits non-zero, signoff records none of its
rows at tt. At ff_cold the same check passes and the bench prints every row.
