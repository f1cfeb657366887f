# Tail mirror noise and the slow filter at start-up

The tail gate was filtered by the 2 kohm enable pass and the diode's 1/gm into 0.8 pF and the tail gates, a pole near 20 MHz, and the 100 uA diode was mirrored 24 times. With the measured pushing of about 14 MHz per 100 uA, the diode and bias noise alone came to about -98 dBc/Hz at 1 MHz.

The diode is now four units at 400 uA, so the main tail mirrors it 6 times, and pbias is filtered by 300 kohm of res_xhigh_po into about 28 pF (an lvt gate capacitor to vdd, the old MIM and the tail gates), a pole near 19 kHz. The band slices take their gates from the diode node instead of pbias. On pbias their gate charge would have moved the tail current by about 0.5 mA at every band change and recovered over microseconds.

A pole this low would leave the tail far from its current for tens of microseconds after enable. A PMOS switch (MFS) shorts the filter resistor while vco_en is low and for about 350 ns after it rises, timed by 500 kohm into 1 pF, and a half-size dummy (MFD) takes back most of the charge it injects as it opens. In the first trial, with 8 um switches, pbias was still 1.3 mV away from the diode when the switch opened, which would have drifted the oscillator by about 5 MHz over the next 8 us. With 20 um switches it is within 0.1 mV, and the step at opening moves the frequency by 0.3 MHz.

In a trial run of the oscillator with bias, buffer, prescaler and peak detector (schematic of commit 46dfb24, tt, band 0, direct mode, vctrl at vmid, pk_clr low, 2026-12-22), amp_ok with amp_sel 0 asserted 48.6 ns after vco_en rose. That assert came partly from the tank common mode (see vco-start-common-mode.md).
