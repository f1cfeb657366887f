# Gate bias noise in coupled mode

In coupled mode the noise that reaches the NMOS gates through their bias network is -100.5 dBc/Hz at 1 MHz at tt and -90.2 dBc/Hz at ss_hot, where it sets the total. Nearly all of it enters at the level-shift node vb. With vb held, freeing the gate nets adds only -118.4 dBc/Hz at tt and -107.5 dBc/Hz at ss_hot (schematic, run of commit abd6a59 on 2026-12-22).

When the gate nets and vb are let free at a bias point where one NMOS device conducts, the noise current into its tank node at 1 MHz rises from 4e-20 to 3.7e-18 A^2/Hz at tt (3.2e-18 at ss_hot). The rise falls roughly as 1/f from 1 kHz to 1 MHz and then drops off, which points to flicker noise from the vb network (the level-shift mirror on ishift and the resistors from vcm) rather than the gate resistors' thermal noise. The noise is common to both gates, enters the tank through the conducting NMOS device and reaches the phase through the large ISF average of a single-ended injection (c0 of 1.5 at tt, 0.92 at ss_hot).

A larger vb bypass capacitor, a longer channel in the level-shift mirror or a lower level-shift resistance would lower this term. In direct mode the gates are tied to the tank and the vb term is below -145 dBc/Hz.
