# Single-ended kicks see the common mode

A kick into tank_p alone moves the tank common mode as well as the differential voltage. On the schematic the ISF of such a kick is close to -0.75 + 1.6 cos(x + 1.0) (tt, coupled mode), against cos(x) for an ideal tank. The fundamental is 1.6 times the ideal, and the average (c0 / 2 = 0.75) is large. The common-mode step changes the frequency through the pair and the varactor wells until it settles, and that phase is part of the step.

The common-mode part settles slowly. As more cycles are left out after each kick, c0 rises from 1.36 (4 cycles) to 1.50 (8 cycles) and is still moving by about 0.02 a cycle, so the estimate with 8 cycles left out may read the flicker terms 0.5 dB low. The large c0 is why the gate bias resistors' low-frequency noise, which reaches the tank through the NMOS pair, gives -99.6 dBc/Hz at 1 MHz.

Halving the kick to 1% of q_max at tt raises the rms ISF from 1.38 to 1.41 and c0 from 1.52 to 1.57, so the 2% kick is within a few per cent of the linear response.
