# Crossing runs of the oscillator and bias benches

The three corners of the sign-off pair slow transistors with hot, low-supply operation and high passives, and fast transistors with cold, high-supply operation and low passives. The crossings below take the other combinations that the specification's ranges allow (supply 1.71 to 1.89 V, -40 to 125 C). They are defined in the configuration `crossings/oscillator.toml`, which sits outside `signoff/` so that CI does not run it, and `model/armswing/crossings.py` runs the bias and oscillator benches once at each of them through `signoff sim`. Results go to `build/crossings/`.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | typical |
| ff_hot_low | ff | 1.71 V | 125 C | typical |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | -40 C | high |

## Bias bench

Run on 2026-12-22 with the cells and bench of commit 37493b2 (schematic). The bias block starts and holds its outputs at every crossing. The tail current follows the beta multiplier and so the resistor corner, from 274 uA with high passives to 685 uA with low passives, against 408 uA at tt.

| Crossing | itail (uA) | iref (uA) | vmid (V) | vvar (V) | Start-up error (%) | Enable settling (ns) |
|---|---|---|---|---|---|---|
| ss_cold | 324.4 | 10.03 | 0.852 | 1.701 | 0.34 | 490 |
| ff_hot_low | 496.6 | 9.09 | 0.852 | 1.326 | 0.54 | 343 |
| ss_passives_low | 684.6 | 10.83 | 0.851 | 1.527 | 0.73 | 466 |
| ff_passives_high | 273.8 | 9.62 | 0.943 | 1.704 | 0.28 | 464 |

At ss_cold vvar stops 10 mV below the 1.71 V supply, because the replica would need about 1.83 V there, so both varactor sections have their C-V steps about 0.13 V lower than the replica intends.

## Oscillator bench

Run on 2026-12-22 with the cells and benches of commit 58d4b38 (schematic), one `python3 -m armswing.crossings --corner C --bench vco` a crossing, four at once on 8 cores, 13.0 to 14.2 minutes each.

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

The oscillator starts at every crossing. In the first run (commit 8181ca9) it did not start in direct mode at ss_cold, because the tail's enable pass, its fast-settle switch and the mode switches were standard-threshold devices passing levels near 0.9 V. They are lvt devices now (doc/notes/vco-cold-start-switches.md).

Two crossings miss the tuning range. At ss_cold the lowest band starts at 4.930 GHz, so the 4.84375 GHz setting cannot lock there, and at ff_hot_low the top band ends at 4.819 GHz, so 5.000 GHz cannot lock there (the bench stopped when it looked for the lock point in band 7, after printing the figures above). Scratch runs at 125 C tie the gap between ss and ff to the threshold of the lvt PMOS pair, whose capacitance is a large share of the tank (doc/notes/vco-tuning-corner-spread.md); at ss_cold the same mechanism is likely but was not separated. The gain at ss_cold is 290 to 405 MHz/V at vmid, about twice that at tt. vvar stops at the supply there (see the bias bench above), which moves the varactor steps, but that was not checked as the cause. Both tuning misses are listed in `signoff/pending`.

These runs predate the 5.4 um mode capacitor of commit eab35eb (doc/notes/vco-mode-step-lvt-switches.md), which lowers the coupled-mode bands by about 13 MHz at the sign-off corners. The crossings were not rerun on it, so coupled_mode_accepted at ff_hot_low (1.00 here, at its limit) and the two tuning misses are not known for the present core.
