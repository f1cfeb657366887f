# NMOS pair in triode at ff_cold on the extracted core

The extracted core swings about 15% more than the schematic at the same frequency. In band 7 at tt the coupled-mode
amplitude was 0.87 to 0.91 V on the extracted core against 0.76 to 0.79 V on the schematic (oscillator staircase at
vctrl 0.35, 0.855 and 1.45 V, scratch runs of 2026-12-23 on the layout just before commit 94eb395, which differed
from it only in the spacing after the varactor coupling capacitor, and on the schematic of commit 4a62e43). The
devices of the two netlists agree in kind, width and length. The difference is the capacitance that the layout puts
on psrc, the common source of the PMOS pair: about 500 fF of wiring (160 fF to vdd, 130 fF to vss, 100 fF to the
tank nodes, 55 fF to pbias), against none on the schematic. It holds the tail node steadier at twice the
oscillation frequency, so more of the tail current reaches the tank.

The larger swing raises the gates of the coupled NMOS pair further above their drains. The core bench on the
extracted core gave core_out_of_triode -0.035 V at ff_cold (at least 0), 0.017 V at tt and 0.083 V at ss_hot.

## Trials

Core bench (`signoff run signoff/vco_core.toml`) and isf bench at ss_hot on the extracted core, 2026-12-23, each
trial drawn in the layout and the schematic together:

| Trial | Triode margin tt / ss_hot / ff_cold | Phase noise at 1 MHz, ss_hot | vb group | Power of the core |
|---|---|---|---|---|
| 24 tail units, level shift 10 um (commit 94eb395 less its level-shift change) | 0.017 / 0.083 / -0.035 V | -99.6 dBc/Hz | -101.7 | 5.30 mW |
| 24 tail units, level shift 19 um (commit 94eb395) | 0.117 / 0.228 / 0.047 V | -93.2 dBc/Hz | -93.8 | 4.68 mW |
| the same with MSH1 and MSH2 at W 8, L 8 | 0.118 / 0.228 / 0.047 V | -93.7 dBc/Hz | -94.5 | 4.67 mW |
| 20 tail units, level shift 10 um (commit dde70c9) | 0.100 / 0.161 / 0.037 V | -99.9 dBc/Hz | -102.4 | 4.77 mW |

The longer level-shift resistor (0.30 V from the tank common mode to vb instead of 0.22 V) cleared the triode
margin, but the weaker NMOS bias made the oscillator more sensitive to noise on vb, and the phase noise at ss_hot
fell by 6 dB. The noise is not the flicker of the shift mirror, because a mirror of four times the area changed it
by 0.5 dB. The same change grew the step from coupled to direct mode at ss_hot to -88 MHz in band 7 (mode-switch
run of the model bench, against -19 MHz before), so the model did not relock at ss_hot.

Fix: the main tail is 20 units instead of 24, which brings the swing back near that of the schematic. The core
bench gives 0.100 V at tt, 0.161 V at ss_hot and 0.037 V at ff_cold, and the core draws 10% less.
