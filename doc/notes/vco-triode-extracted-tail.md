# NMOS pair in triode at ff_cold on the extracted core

The extracted core swings about 15% more than the schematic at the same frequency. In band 7 at tt the coupled-mode
amplitude was 0.87 to 0.91 V on the extracted core against 0.76 to 0.79 V on the schematic (oscillator staircase at
vctrl 0.35, 0.855 and 1.45 V, scratch runs of 2026-12-23 on the layout just before commit 94eb395, which differed
from it only in the 10 um level-shift resistor and 1.5 um of spacing, and on the schematic of commit 4a62e43). The devices of the two netlists agree in kind, width and length. The
difference is the capacitance that the layout puts on psrc, the common source of the PMOS pair: about 500 fF of
wiring (160 fF to vdd, 130 fF to vss, 100 fF to the tank nodes, 55 fF to pbias), against none on the schematic. It
holds the tail node steadier at twice the oscillation frequency, so more of the tail current reaches the tank.

The larger swing raises the gates of the coupled NMOS pair further above their drains. The core bench on the
extracted core then gave core_out_of_triode -0.035 V at ff_cold (at least 0), and the vco bench at tt gave
coupled_pair_out_of_triode 0.046 V against 0.118 V on the schematic.

Fix: the level-shift resistor RSH grew from 10 to 19 um, so the shift from the tank common mode to vb grew from about
0.22 to 0.30 V. The core bench on the extracted core of the fix (`signoff run signoff/vco_core.toml`, 2026-12-23)
gives 0.117 V at tt, 0.228 V at ss_hot and 0.047 V at ff_cold, the margins that the schematic had. Trial lengths of
15 and 18 um gave 0.010 and 0.038 V at ff_cold. The swing, and with it the coupled-mode margin and the phase
noise, is kept.
