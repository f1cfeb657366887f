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

Run on 2026-12-22 with the cells and benches of commit 8181ca9 (schematic; the same circuit and benches as the
clean-clone run of commit 73e3433), one `python3 -m armswing.crossings --corner C --bench vco` a crossing, four at once
on 8 cores, 14.5 to 22.3 minutes each.

| Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| f_low_ghz | at most 4.81 | not printed | 4.325 | 4.634 | 4.604 |
| f_high_ghz | at least 5.03 | not printed | 4.818, missed | 5.128 | 5.412 |
| band_overlap_pct | at least 30 | not printed | 45.0 | 57.1 | 47.3 |
| kvco_b0_mhz_v, kvco_b7_mhz_v (at vmid) | 150 to 250 at tt | not printed | 108.6, 136.2 | 151.9, 179.8 | 164.6, 232.2 |
| least local Kvco (MHz/V) | | not printed | 66.9 | 67.6 | 79.9 |
| direct_start_margin | at least 1.2 | not printed | 1.28 | 2.03 | 1.45 |
| coupled_mode_accepted | at least 1 | not printed | not reached | 1.33 | 1.18 |
| coupled_pair_out_of_triode (V) | at least 0 | not printed | not reached | 0.189 | 0.232 |
| start time (ns) | at most 820 | no start, missed | not reached | 208.4 | 210.7 |

At ff_hot_low (fast transistors, 1.71 V, 125 C, typical passives) the top band reaches only 4.818 GHz, so the 5.000 GHz
setting cannot lock there, and the bench stopped when it looked for the lock point in band 7; the figures after the
tuning sweep were not reached. The whole tuning range sits about 240 MHz below that of ss_hot at the same supply and
temperature, and the gain at vmid is about 110 to 136 MHz/V. The cause was not looked for yet. The bias bench at this
crossing gave vvar 1.326 V, against about 1.48 V in an operating point of the oscillator deck at ss_hot here, which
moves the varactors' C-V steps; the low gain at vmid says that vmid is off the steps, which fits, but this was not
checked. The crossing is listed in `signoff/pending`.

At ss_cold (slow transistors, 1.71 V, -40 C, typical passives) the oscillator does not start in direct mode. In the
start run (the weakest band at vmid, from a settled bias, with the bench's 1 uA offset current into one tank side) the
differential swing stays below 0.3 mV for the whole microsecond after vco_en rises, and amp_ok never asserts, so the
bench stopped there and printed none of its other figures, though its tuning sweep had run. A part that does not start
at the cold, low-supply corner fails in the field, so this is the more serious of the two findings. Its cause was not
looked for yet. An operating point of the same start deck at ss_cold, in direct mode with vco_en high (ngspice, after
the crossing run, not a bench), gives two leads. The tail has 125 mV across it (psrc 1.585 V), so it sits in triode and
the pair's stack sets the current. And the NMOS gate sits at 0.862 V against 0.925 V on the tank, where direct mode
should tie them together, so the mode switches, passing a mid-rail level with slow devices at -40 C, may barely
conduct. In coupled mode the tail has 77 mV (psrc 1.633 V). Neither lead was checked further. The case is listed in
`signoff/pending`.
