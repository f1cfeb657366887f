# Varactor gain lost in the top quarter of vctrl

One varactor section of pfet_01v8 (L 0.15) had its C-V step at vvar - 0.74 V at tt and vvar - 0.84 V at ff_cold. At ff_cold vvar is 1.73 V and cannot rise much further, so the step sat at vctrl 0.89 V and the gain by quarter of the working range fell to 14 MHz/V in band 0 and 13 MHz/V in band 7 in the top quarter. The step of the standard device also moves by 0.25 V over the corners.

The varactor is now two sections on the same wells and the same vvar. The upper section is 12 units of pfet_01v8_lvt (W 5, L 0.35), whose step lies 0.50 V below vvar (0.42 to 0.51 V over the corners). The lower section is 6 units of pfet_01v8 (W 5, L 0.5), whose step lies 0.34 to 0.39 V below that of the upper section at every corner. The smaller fixed capacitance of the new sections is made up by the padding capacitors (14.4 um square).

In a trial run with vctrl stepped through the lf cell (schematic of commit 874f7ce, oscillator with bias, buffer, prescaler and peak detector, 2026-12-22), the gain by quarter is 79, 145, 187 and 116 MHz/V in band 0 and 103, 192, 254 and 161 MHz/V in band 7 at tt, and 86, 146, 188 and 103 MHz/V and 116, 200, 265 and 152 MHz/V at ff_cold. These reads come from 25 ns holds and still carry about 1 MHz of well settling. The bottom quarter now has the least gain.
