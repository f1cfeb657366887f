# Gate bias noise in coupled mode

In coupled mode the gate group is -100.4 dBc/Hz at 1 MHz at tt and -90.1 dBc/Hz at ss_hot, where it sets the total (schematic, runs of commits f6eab79 and acf6c3d on 2026-12-22). When the gate nets are let free at a bias point where one NMOS device conducts, the noise current into its tank node at 1 MHz rises from 4e-20 to 3.7e-18 A^2/Hz at tt (3.2e-18 at ss_hot). The rise falls roughly as 1/f from 1 kHz to 1 MHz and then drops off, so it is most likely flicker noise from the gate bias path (vb and its level-shift mirror, reaching both gates through the gate resistors) rather than the resistors' thermal noise. It enters the tank through the conducting NMOS device and reaches the phase through the large ISF average of a single-ended injection (c0 of 1.5 at tt, 0.92 at ss_hot).

The group is measured by freeing both gate nets together, so the split between vb and the gate resistors is not known. Holding vb (xcore.vb) in a further noise run would separate them. A larger vb bypass capacitor, or a longer channel in the level-shift mirror, would lower this term.
