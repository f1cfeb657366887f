# vmid pulled by C1 during preset

preset tied vcp to vmid through a W 2 pass gate in cp, and vmid is the bias block's 50 kohm divider (about 25 kohm seen from its tap) with 0.8 pF. C1 (about 79 pF behind R1, 9.8 kohm) therefore charged through vmid itself. At a cold start C1 starts at 0 V and preset is high from reset, so vmid sagged and recovered with the time constant of C1 behind R1 and the divider. iref and ipk are vmid over Rref, so both followed it into the amplitude reads. At a recalibration from either end of the vctrl range, vmid and vvar were pulled toward that end. No bench saw this, since every transistor bench held preset low.

The preset bench runs bias, cp, lf and peakdet at transistor level along the controller's timeline. The cold start enables the bias block with C1 empty and preset high, and reads vmid, iref and ipk at the direct read (2.46 us after bias_en, amp_sel 0) and the coupled read (4.10 us, amp_sel 1). The recalibrations start with the bias settled and C1 at 0.35 V or vdd - 0.35 V, and raise preset. vmid is judged from the end of S_BIAS (cold start) or from the preset edge, up to the search's first count. The first count falls 16 controller cycles (205 ns) after preset rises, or 4.31 us after bias_en at a cold start. The thresholds at the reads come from peak detectors fed with the ipk of the read, with the comparator inputs read 75 to 80 ns after pk_clr falls and interpolated between two amplitudes. At tt this method reads 7 to 8 mV below the peakdet bench's bisection of amp_ok (0.453 and 0.538 V against 0.460 and 0.546 V), so the thresholds below are compared with its own settled values.

## Before the change

Preset bench of commit 27fab3f run on cp as of commit c291d26, schematic, 2026-12-24. vcp error is vcp less the settled vmid at the first count.

| corner | vmid, largest deviation | vcp error | ipk at the direct read | ipk at the coupled read | amp_sel 0 threshold, direct read (settled) | amp_sel 1 threshold, coupled read (settled) |
|---|---|---|---|---|---|---|
| tt | -56.5% | +399 mV | 67% | 80% | 0.337 V (0.453 V) | 0.453 V (0.538 V) |
| ss_hot | -59.7% | +369 mV | 2% | 73% | above 0.55 V | not read |
| ff_cold | -52.3% | +425 mV | 74% | 87% | 0.358 V (0.452 V) | 0.480 V (0.538 V) |
| ss_cold | -50.3% | +379 mV | 30% | 89% | below 0.30 V | not read |
| ff_hot | -61.4% | +370 mV | 58% | 71% | 0.324 V (0.473 V) | 0.433 V (0.558 V) |

The largest deviation is always the cold start. The recalibrations moved vmid by -41 to -45% from the bottom of the range and by +34 to +42% from the top, and vvar by up to 34%. At ss_hot and ss_cold ipk collapsed at the direct read (vmid was 0.51 V and 0.65 V there), and the threshold left the probe's range, so the bench stopped before the coupled read. At every corner that was read, the amp_sel 1 threshold at the coupled read fell below the 0.50 V coupled swing that "amp_sel 1 threshold above the weakest coupled amplitude" requires to be rejected.

## Fix

cp now holds a unity-gain buffer of vmid, and vmid drives only its input gate. While preset is high, the buffer senses vcp through a small switch and drives it through the pass gate, which is therefore inside the buffer's loop and has been widened to W 48 to keep its pole far above the buffer's bandwidth. While preset is low the buffer senses its own output and stays settled at vmid, so a recalibration starts with no start-up transient.

| device | size | reason |
|---|---|---|
| Mbfa, Mbfb | lvt, W 8, L 0.5 | the tail stays out of triode at vmid at ss_cold |
| Mbla, Mblb | lvt pmos, W 4, L 1 | leave the pair its drain headroom |
| Mbft | W 2, L 0.5, m 2 from iref | about 30 uA of tail |
| Mbfo | lvt pmos, W 4, L 1, m 7 | seven load units balance the first stage near 100 uA |
| Mbfs | W 2, L 2, m 14 from iref | sinks about 100 uA against the 56 uA that C1 draws from the top of the range |
| Rbf, Cbf | 2.4 kohm, 2 pF | Miller compensation, the resistor moves the right-half-plane zero |
| Msvn, Msvp, Msbn, Msbp | W 4, L 0.15 | sense switches, whose pole stays out of the loop's band |
| Mpsn, Mpsp | W 48, L 0.15 | pass gate, its pole with C2 stays above the buffer's bandwidth at ss_cold |

The buffer takes 129 uA at tt (0.23 mW) whether or not preset is high. With preset low the wider pass gate and the sense switch add about 57 fF to vcp, some 7% of C2 (1.40 against 1.34 pF seen into vcp and the filter at 100 MHz, tt, an AC probe of the preset deck at commit 27fab3f). Their leakage into vcp at ff_hot rose from 0.05 to 0.4 nA, a few hundredths of a picosecond of static phase error at 140 uA. A buffer gated by preset was tried first and failed to start in time at ss_cold (see "Gated vmid buffer too slow to start").

## After the change

Preset bench at commit 27fab3f, schematic, 2026-12-24. The path resistance is the slope of vcp against a 40 uA load either way with preset high, and is the figure that the time-stepped model takes from the block set.

| corner | vmid, largest deviation | vcp error, worst case | vcp within 10 mV, after preset | path resistance | ipk at the reads | amp_sel 0, direct read | amp_sel 1, coupled read |
|---|---|---|---|---|---|---|---|
| tt | 0.61% | +0.60 mV | 48 ns | 34 ohm | 101.4%, 99.0% | 0.458 V | 0.533 V |
| ss_hot | 0.54% | +0.45 mV | 65 ns | 52 ohm | 100.0%, 99.9% | 0.465 V | 0.548 V |
| ff_cold | 0.68% | +0.67 mV | 39 ns | 26 ohm | 100.1%, 100.2% | 0.452 V | 0.539 V |
| ss_cold | 0.66% | +1.74 mV | 38 ns | 26 ohm | 100.0%, 99.8% | 0.410 V | 0.487 V |
| ff_hot | 0.54% | +1.89 mV | 42 ns | 86 ohm | 99.1%, 100.2% | 0.470 V | 0.559 V |

The largest vmid deviation is now the recalibration from the top of the range. It fits a kick through the input pair's gate as the sense node jumps to vcp, which was not separated further. At the first count C1 is still 350 to 430 mV from vmid, settling through R1, while vcp holds within 2 mV. The thresholds at the reads are within 1.1% of the settled ones at every corner.

The rows run without mismatch. Six mismatch samples at tt (commit d327a64, the sampler's fixed seeds, 2026-12-24) put the buffer's offset, read as the vcp error of the cold start, between -4.4 and +3.7 mV with a standard deviation of 2.7 mV, and vmid's largest deviation at 0.60 to 0.62%. The 10 mV bound therefore holds to about 3.5 sigma. In an uncommitted trial with the pair at W 16 the spread fell to 2.0 mV, while the vmid deviation rose to 1.1%, so the pair was left at W 8. Mismatch was not run at the other corners. All figures are of the schematic, since cp has no layout.
