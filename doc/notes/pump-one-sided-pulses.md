# One-sided pulses and the dummy follower boost

While only one switch conducts, the other source's current flows into the dummy node, so the follower must source or sink the full pump current there. Its 60 uA tails give about 120 uA at mid-range and 60 uA near the range ends. With a larger current the dummy node runs away from vcp, and the steering crossing at the end of the pulse moves charge out of vcp. A pulse train during acquisition or relock then delivers less charge than Icp times the pulse width.

## Boost

The boost adds a second, switched output to each half of the follower. Mbpa1 and Mbpt2 mirror the two sourcing outputs (gates fa1 and ft2) and Mbnt1 and Mbnb1 the two sinking outputs (gates ft1 and fb1), ten units each at the W/L of the outputs and L 0.5. Mbsp connects the sourcing pair to vdum only while up conducts alone, and Mbsn the sinking pair only while dn conducts alone. The tails stay at 60 uA. The boost is rated for code 25, which sets 1.3 times the 200 uA that a shipped table is expected to reach, and 265 uA at tt and 300 uA at ss_cold (at vmid).

The enables come from upg and dnbg, the gates of the dummy-side switches. Both are high only while up conducts alone and both low only while dn conducts alone, and the three-state hold leaves the boost off. A minimum NAND and NOR take them, so that the two nets carry little extra load, and two inverters follow each gate. The first inverter has an L 0.5 half on the edge that turns the boost on, which keeps the boost out of the 250 ps one-sided windows of the enable run and of a locked loop, and the second gives the switch gate a sharp edge. Between pulses the boost is off, so the dummy offset is that of the follower alone.

## Pulse bench

The cp bench drives the PFD output stages with one-sided trains of 1, 2 and 3 ns pulses at the reference rate, first up and then dn, at code 25 with vcp held at 0.35 V and at vdd - 0.35 V. The width of each pulse is read at mid-rail of upb or dn, the inputs that the main switches follow. Each pulse's charge carries a fixed edge charge from the switch thresholds and the steering crossing, about -12 to -20 fC for up and +5 fC for dn, which is 4 to 8% of a 1 ns pulse whatever the follower does. The row pump_pulse_charge therefore compares the charge that the 3 ns pulse delivers beyond the 1 ns pulse with Icp times the added width. The per-pulse error against Icp times the width (pulse_raw_pct) and the edge charge (pulse_*_edge_fc) are printed as well.

Results at code 25 (schematic, cp bench, commit ac0dcd4, 2026-12-24). The edge charge is that of the 1 ns pulse.

| corner | Icp at code 25 (uA) | up, 0.35 V | dn, 0.35 V | up, vdd - 0.35 V | dn, vdd - 0.35 V | worst per pulse | edge charge, up and dn (fC) |
|---|---|---|---|---|---|---|---|
| tt | 265 | -0.43 % | +0.15 % | -0.03 % | -0.01 % | 4.04 % | -11.1 to -10.9, +5.4 to +7.4 |
| ss_hot | 210 | +0.02 % | -0.29 % | +0.06 % | +0.04 % | 4.25 % | -9.8 to -8.2, +7.1 to +9.0 |
| ff_cold | 334 | +0.02 % | +0.28 % | -0.02 % | +0.14 % | 4.06 % | -13.7 to -13.1, +5.1 to +6.5 |
| ss_cold | 300 | -2.34 % | -0.24 % | -0.12 % | +0.10 % | 7.80 % | -24.4 to -16.6, +4.2 to +4.9 |
| ff_hot | 208 | -0.07 % | -0.31 % | +0.02 % | -0.12 % | 3.95 % | -8.2 to -4.4, +5.9 to +8.4 |

Without the boost, on the same commit's schematic with the boost devices and their enables removed, the up pulses at 0.35 V read -17.8% at tt and vdum - vcp swung from -883 to +783 mV. Before the fifth bit (commit c291d26), at code 15 (163 uA) and with two pulses of each width, up pulses read up to -6.1% per pulse at tt and the dummy node swung by up to -650 mV.

Enable recovery (enable_error_pct, same runs) reads 1.38% at tt, 3.69% at ss_hot, 0.38% at ff_cold, 1.62% at ss_cold and 1.18% at ff_hot, against 1.43, 2.76, 0.53, 1.12 and 2.70% before the change (tt from commit c291d26, the others from the CI run of commit d0e9078).

## Failures on the way

| change | result | cause and fix |
|---|---|---|
| fifth bit, no boost | up pulses at 0.35 V 17.8% short at tt, vdum - vcp from -883 to +783 mV | the follower alone, hence the boost |
| boost mirror units at L 1 (the follower's output size) | enable_error_pct 3.11% at tt and 4.30% at ss_hot, against 1.53% without the boost | their gate area slowed the follower's mirrors (3.11% with the switches held off, 1.57% with only the enable gates), so the units are at L 0.5 |
| enables from a NAND and a NOR with L 1 stacks | nominal spe_low_ps at tt moved from 4.9 to -6.9 ps | about three times the gate load of the dummy switches on upg and dnbg, so the gates are now minimum size and drive inverters |
| 0.5 ns enable delay, six units | pulse_error_pct 6.8% at ss_cold (up, 0.35 V) | the boost started too late and gave too little at 284 uA, so the units are ten |
| ten units and no enable delay | enable_error_pct 4.09% at tt | the boost ran in the 250 ps windows of the enable run, so the first inverters have L 0.5 halves (1.38% at tt, 3.69% at ss_hot) |

The figures of this table come from the schematic with the cp bench or the spe bench without mismatch, at the commits f01dc5f, 1846d34 and 5e71f87 or as variants of them, on 2026-12-24.
