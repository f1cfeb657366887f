# Coupling capacitor smaller than its stated ratio

The coupling capacitors (12 um square, 0.30 pF) were described as 12 times the NMOS gate capacitance, but the gate node also carries both mode switches and the bottom plate, about 45 fF in all with the 38 fF of the gate. The ratio was near 6, so the gate saw about 0.86 of the tank swing. They are now 16 um square (0.52 pF), about 11 times the load, so the gate sees about 0.92 of the tank swing. The gate bias time constant through 20 kohm rises from about 7 to 11 ns.
