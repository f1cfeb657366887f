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

The oscillator bench was not run at any crossing. With the counters as the load of pout it takes about 16 to 20 minutes a corner, and the runs at tt, ss_hot and ff_cold used the time that was left. The crossings of the oscillator remain open, and the ss_cold run is the one that matters most, because of the vvar headroom above and because the tail current at ss_passives_low (about 4.1 mA) and at ff_passives_high (about 1.6 mA) lies outside the range the three sign-off corners cover.
