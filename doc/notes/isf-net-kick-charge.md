# Net kick charge moved the common mode

With every kick positive into tank_p, the 50 kicks put about 1.6 pC into the tank common mode over 120 ns. The lead of the kicked run over the reference kept falling by about 3 fs a cycle after each kick and reached -25 ps by the 35th kick, and the ISF came out with c0 = 1.6 (schematic, band 4, vctrl 0.9 V, tt). The drift is the common-mode step reaching the varactor wells, which settle through their bias resistors far more slowly than the tank.

The kicks now alternate in sign, so that the common mode takes no net charge, and each step is divided by its own signed charge.
