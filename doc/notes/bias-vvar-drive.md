# Varactor wells slow to recover after a tank common-mode step

vvar was pulled up by a single 10 uA source, and each varactor well hung on it through 20 kohm. The wells and their coupling capacitors hold about 6.9 pF, so every drop of the tank common mode (start-up, mode switch) dragged the wells down by about 50 mV and left them low for 100 to 250 ns. In a trial run of the schematic of the cells as they stood before commit 53890d8 (oscillator with bias, buffer, prescaler and peak detector, 2026-12-22), the oscillator at band 3, vctrl 0.9 V and tt drifted from 4.9282 to 4.9181 GHz between 30 and 290 ns after the kick.

The replica follower in the bias block is now seven varactor units at 10 uA each with a 70 uA pull-up, so vvar is held by about 0.5 kohm and its pull-up recharges the wells in a few nanoseconds. The well resistors are 4.3 kohm, which gives each well a time constant near 15 ns. The same trial with the change (commit 53890d8) settles within 0.1 MHz by 70 ns (4.9244 GHz from 70 to 290 ns), and the tank amplitude is about 1% lower because of the smaller well resistors.
