# Gated vmid buffer too slow to start

The vmid buffer in cp was first gated by preset, with switches in its tail and output sink and a pull-up that held the first stage's output at vdd while it was off. When preset rose, the 100 uA sink came on at once while the output PMOS was still off, so vcp was pulled toward ground until the first stage had slewed its output down from vdd. With standard-threshold loads (a 1 V threshold at L 1) and a 1 pF Miller capacitor on 20 uA of tail, that took about 100 ns at tt. In the recalibration from the bottom of the range vcp fell to 0.03 V, was still 0.41 V low 100 ns after preset, and reached vmid only shortly before the first count at 205 ns. With lvt loads and 40 uA of tail the tt case was 2.6 mV from vmid at the first count, but at ss_cold vcp was still ringing then, 47 mV above vmid in the recalibration from the top.

These were trial runs of the preset bench on uncommitted schematics derived from commit c291d26, 2026-12-24.

The buffer is now always biased and senses its own output while preset is low, so preset finds it settled and only switches the sense input to vcp. The first always-biased trial still oscillated at ss_cold (vcp 169 mV from vmid at the first count), because the pass gate (W 16) and the sense switches (W 1) are several kohm at mid-rail at ss_cold and put poles inside the loop. The pass gate is now W 48 and the sense switches W 4, and a 2.4 kohm resistor in series with a 2 pF Miller capacitor removes the right-half-plane zero. vcp is within 10 mV 65 ns after preset at worst (ss_hot), and within 1.9 mV at the first count at every corner. The cost is 129 uA of supply at tt while the loop is locked.
