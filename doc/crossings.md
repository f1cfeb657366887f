# Crossing runs of the oscillator and bias benches

The five corners of the sign-off pair slow transistors with hot and with cold operation at the low supply, and fast
transistors with cold operation at the high supply and hot operation at the low supply, each with its passive corner.
The crossings below take the combinations that the specification's ranges allow (supply 1.71 to 1.89 V, -40 to 125 C)
and the five corners leave out. They are defined in the configuration `crossings/oscillator.toml`, which sits outside
`signoff/` so that CI does not run it, and `model/armswing/crossings.py` runs the bias and oscillator benches once at
each of them through `signoff sim` (`make crossings`). Results go to `build/crossings/`.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Why |
|---|---|---|---|---|---|
| ss_cold_typical | ss | 1.71 V | -40 C | typical | start-up at the highest thresholds |
| ss_cold_high | ss | 1.71 V | -40 C | high | start-up with the least tail current at the highest thresholds |
| ss_passives_low | ss | 1.71 V | 125 C | low | ss_hot with the other passive corner |
| ff_passives_high | ff | 1.89 V | -40 C | high | ff_cold with the other passive corner |
| ss_high_supply_cold | ss | 1.89 V | -40 C | typical | slow at the high supply |
| ff_high_supply_hot | ff | 1.89 V | 125 C | typical | fast at the high supply, hot |

## Third resize of the core

Run on 2026-12-24 on the extracted core of the third resize (the project's own extraction of the drawn vco_core with
the NMOS pair at W 144, XCC at 16 um, XRSH at L 10 and no fixed capacitor, every other cell a schematic), one
`python3 -m armswing.crossings --corner C --bench vco` a crossing, all six side by side on 8 cores with other runs
(11.5 to 13.0 minutes each). The runs started at commit 1c72be4 and recorded commit 6af5352, which differs only in the
cycle count of the divider and loop benches.

### Oscillator bench

| Figure | Limit | ss_cold_typical | ss_cold_high | ss_passives_low | ff_passives_high | ss_high_supply_cold | ff_high_supply_hot |
|---|---|---|---|---|---|---|---|
| f_low_ghz | at most 4.81 | 4.573 | not printed | 4.605 | 4.401 | 4.572 | 4.407 |
| f_high_ghz | at least 5.03 | 5.628 | not printed | 5.341 | 5.480 | 5.612 | 5.208 |
| band_overlap_pct | at least 30 | 61.2 | not printed | 52.1 | 44.5 | 60.4 | 37.2 |
| kvco_b0_mhz_v, kvco_b7_mhz_v (at vmid) | 150 to 250 at tt | 330.0, 490.3 | not printed | 200.6, 262.3 | 201.6, 325.4 | 284.1, 425.5 | 146.3, 217.4 |
| direct_start_margin | at least 1.2 | 2.00 | 1.48 | 2.49 | 1.76 | 2.14 | 1.92 |
| coupled_mode_accepted | at least 1 | 0.54, missed | 0.00, missed | 1.39 | 1.08 | 1.25 | 1.23 |
| coupled_pair_out_of_triode (V) | at least 0 | 0.307 | not printed | 0.095 | 0.269 | 0.205 | 0.174 |
| start time (ns) | at most 820 | 207.0 | 209.7 | 207.8 | 209.0 | 206.8 | 210.6 |

The oscillator starts in direct mode at every crossing, and coupled mode holds in every band at four of the six. At
ss_cold_high coupled mode does not oscillate in band 2 at vctrl 0.35 V (16.4 mV and growing over the read) after the
sweep reaches it from band 6, so the bench leaves out the coupled tuning, Kvco and triode figures there. At
ss_cold_typical it holds, but its least coupled amplitude (0.263 V) is 0.54 of the amp_sel 1 threshold. Both lie at
ss, 1.71 V and -40 C with typical or high passives, where the higher resistors lengthen the level shift and lower the
tail current (267 to 324 uA into the mirror against 413 to 428 uA at the sign-off's corners), so the tail loses the
headroom that the third resize gave it at ss_cold with low passives. These misses are listed in `signoff/pending`.

### Bias bench, second resize

The bias block has not changed since these runs (commit e26f291, 2026-12-23).

| Crossing | itail (uA) | iref (uA) | vmid (V) | vvar (V) | Start-up error (%) | Enable settling (ns) |
|---|---|---|---|---|---|---|
| ss_cold_typical | 324.4 | 10.03 | 0.852 | 1.700 | 0.34 | 490 |
| ss_cold_high | 267.1 | 8.81 | 0.852 | 1.699 | 0.28 | 592 |
| ss_passives_low | 684.6 | 10.83 | 0.851 | 1.527 | 0.73 | 466 |
| ff_passives_high | 273.8 | 9.62 | 0.943 | 1.704 | 0.28 | 464 |
| ss_high_supply_cold | 339.1 | 11.10 | 0.942 | 1.850 | 0.33 | 411 |
| ff_high_supply_hot | 512.7 | 10.05 | 0.942 | 1.405 | 0.50 | 356 |

The bias block starts and holds its outputs at every crossing. At ss, 1.71 V and -40 C vvar stops 10 mV below the
supply, because the replica would need about 1.83 V there, so the varactor steps sit about 0.13 V lower than the
replica intends. This headroom is not mended yet and is listed in `signoff/pending`.

## Earlier runs

The runs below were made on earlier cores. The second resize ran at the present crossings. The older runs used the
crossings of their time, which included ss_cold (then with typical passives) and ff_hot_low (ff, 1.71 V, 125 C,
typical passives), before ss_cold and ff_hot became corners of the sign-off.

### Oscillator bench, second resize

Run on 2026-12-23 on the extracted core of commit e26f291 (the project's own extraction of the drawn vco_core after
its second resize, every other cell a schematic), with the oscillator bench that starts in direct mode and switches to
coupled mode. The runs started at commits e26f291 to e3bd12c, which differ only in the loop bench and documents. Four
crossings ran side by side with other simulations on 8 cores (7.5 to 7.8 minutes each), the last two on a machine
loaded about twice over (19.2 and 20.5 minutes).

| Figure | Limit | ss_cold_typical | ss_cold_high | ss_passives_low | ff_passives_high | ss_high_supply_cold | ff_high_supply_hot |
|---|---|---|---|---|---|---|---|
| f_low_ghz | at most 4.81 | not printed | not printed | 4.600 | 4.350 | 4.533 | 4.374 |
| f_high_ghz | at least 5.03 | not printed | not printed | 5.345 | 5.392 | 5.548 | 5.156 |
| band_overlap_pct | at least 30 | not printed | not printed | 52.6 | 45.4 | 61.2 | 37.0 |
| kvco_b0_mhz_v, kvco_b7_mhz_v (at vmid) | 150 to 250 at tt | not printed | not printed | 216.9, 270.5 | 197.1, 316.4 | 282.9, 422.6 | 144.3, 213.1 |
| direct_start_margin | at least 1.2 | 2.03 | 1.48 | 2.47 | 1.79 | 2.17 | 1.93 |
| coupled_mode_accepted | at least 1 | 0, missed | 0, missed | 0.76, missed | 1.03 | 1.17 | 1.17 |
| coupled_pair_out_of_triode (V) | at least 0 | not printed | not printed | 0.256 | 0.283 | 0.228 | 0.204 |
| start time (ns) | at most 820 | 206.9 | 209.8 | 207.8 | 209.0 | 206.8 | 210.5 |

The oscillator starts in direct mode at every crossing. At ss_cold_typical and ss_cold_high coupled mode does not
oscillate in band 2 at vctrl 0.35 V (4.0 and 1.2 mV), and at ss_cold_high also at 1.36 V, after the bench's coupled
sweep reaches that band from its neighbour. The bench then leaves out the coupled tuning, Kvco and triode figures,
whose rows are not measured there. The same happens at the ss_cold corner of the sign-off (band 2 at 0.35 V and band 0
at 0.35 and 0.60 V), while the model bench's reads at ss_cold, which start each band in direct mode and switch to
coupled mode there, run in every band. ss_passives_low accepts coupled mode at 0.76 of the amp_sel 1 threshold, as
ss_hot and ff_hot did (0.05 and 0.75).

### Bias bench, first loop

Run on 2026-12-22 with the cells and bench of commit 37493b2 (schematic). The bias block starts and holds its outputs at every crossing. The tail current follows the beta multiplier and so the resistor corner, from 274 uA with high passives to 685 uA with low passives, against 408 uA at tt.

| Crossing | itail (uA) | iref (uA) | vmid (V) | vvar (V) | Start-up error (%) | Enable settling (ns) |
|---|---|---|---|---|---|---|
| ss_cold | 324.4 | 10.03 | 0.852 | 1.701 | 0.34 | 490 |
| ff_hot_low | 496.6 | 9.09 | 0.852 | 1.326 | 0.54 | 343 |
| ss_passives_low | 684.6 | 10.83 | 0.851 | 1.527 | 0.73 | 466 |
| ff_passives_high | 273.8 | 9.62 | 0.943 | 1.704 | 0.28 | 464 |

At ss_cold vvar stops 10 mV below the 1.71 V supply, because the replica would need about 1.83 V there, so both varactor sections have their C-V steps about 0.13 V lower than the replica intends.

### Oscillator bench, first drawn core

Run on 2026-12-23 on the extracted core of commit a889e22 (the project's own extraction of the drawn vco_core, every
other cell a schematic), one `python3 -m armswing.crossings --corner C --bench vco` a crossing, four at once on 8
cores, 14.0 to 20.2 minutes each. The mode capacitor of that core was 5.8 um square; the present core (commit
e0dde02) has 5.4 um, its only difference, which raises the coupled-mode bands by about 10 MHz, and the crossings were
not rerun on it.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| f_low_ghz | at most 4.81 | 5.061, missed | 4.418 | 4.681 | 4.760 |
| f_high_ghz | at least 5.03 | 5.839 | 4.884, missed | 5.122 | 5.515 |
| band_overlap_pct | at least 30 | not printed | 51.6 | 65.5 | 52.8 |
| kvco_b0_mhz_v, kvco_b7_mhz_v (at vmid) | 150 to 250 at tt | not printed | 112.3, 136.3 | 151.8, 169.9 | 169.2, 223.1 |
| least local Kvco (MHz/V) | | not printed | 69.3 | 63.9 | 83.5 |
| direct_start_margin | at least 1.2 | not printed | 1.18, missed | 2.00 | 1.52 |
| coupled_mode_accepted | at least 1 | not printed | 0.95, missed | 1.38 | 1.24 |
| coupled_pair_out_of_triode (V) | at least 0 | not printed | 0.330 | 0.174 | 0.205 |
| start time (ns) | at most 820 | not printed | 216.1 | 208.5 | 210.1 |

At ss_cold the bench stopped before its figures, because no tuning point falls in the LO range. The band ranges
below were read afterwards from the same run's sweep with the bench's own measurement (coupled mode, vctrl 0.35 to
1.36 V): the lowest band starts at 5.061 GHz, so neither LO setting can lock there.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ss_cold, GHz | 5.061 to 5.265 | 5.135 to 5.337 | 5.194 to 5.413 | 5.265 to 5.490 | 5.335 to 5.574 | 5.416 to 5.657 | 5.474 to 5.748 | 5.579 to 5.839 |

At ff_hot_low the bench stopped when it looked for the lock point in band 7, after printing the figures above. Four
rows miss there: the top band ends at 4.884 GHz, so 5.000 GHz cannot lock, and the direct-start margin (1.18) and the
coupled-mode amplitude margin (0.95) fall short, because the main tail was cut from 24 to 20 units for the extracted
core (doc/notes/vco-triode-extracted-tail.md). ss_passives_low and ff_passives_high meet every row.

The oscillator starts at every crossing. In the first run (commit 8181ca9) it did not start in direct mode at ss_cold, because the tail's enable pass, its fast-settle switch and the mode switches were standard-threshold devices passing levels near 0.9 V. They are lvt devices now (doc/notes/vco-cold-start-switches.md).

The tuning misses come from the spread of the tank capacitance between ss and ff. Scratch runs at 125 C tie it to the
threshold of the lvt PMOS pair, whose capacitance is a large share of the tank (doc/notes/vco-tuning-corner-spread.md);
at ss_cold the same mechanism is likely but was not separated. vvar stops at the supply at ss_cold (see the bias bench
above), which moves the varactor steps, but that was not checked as a cause. Against the schematic run below, the band
edges of the extracted core lie from 7 MHz lower to 155 MHz higher, which eases ff_hot_low and worsens ss_cold. Every miss is listed in `signoff/pending`.

### Schematic run, before the drawn core

Run on 2026-12-22 with the cells and benches of commit 58d4b38 (schematic, before the extracted core and the 5.4 and
5.8 um mode capacitors), 13.0 to 14.2 minutes each.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| f_low_ghz | at most 4.81 | 4.930, missed | 4.325 | 4.634 | 4.605 |
| f_high_ghz | at least 5.03 | 5.796 | 4.819, missed | 5.129 | 5.413 |
| band_overlap_pct | at least 30 | 57.5 | 45.0 | 57.0 | 47.3 |
| kvco_b0_mhz_v, kvco_b7_mhz_v (at vmid) | 150 to 250 at tt | 290.3, 405.1 | 108.7, 136.3 | 151.9, 179.6 | 164.6, 232.3 |
| least local Kvco (MHz/V) | | 107.3 | 66.9 | 67.5 | 80.1 |
| direct_start_margin | at least 1.2 | 1.69 | 1.26 | 2.02 | 1.45 |
| coupled_mode_accepted | at least 1 | 1.30 | 1.00 | 1.33 | 1.18 |
| coupled_pair_out_of_triode (V) | at least 0 | 0.226 | 0.313 | 0.188 | 0.231 |
| start time (ns) | at most 820 | 207.9 | 214.4 | 208.4 | 210.7 |
