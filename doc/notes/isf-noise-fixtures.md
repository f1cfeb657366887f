# Noise at the bias points

Several properties of ngspice and the PDK shaped the noise runs of the isf bench.

- KLU gives wrong .noise results, so the noise run sets `option sparse`.
- .noise needs an input source with an AC value even when only the output density is used. A separate source (vnin) with a resistor serves.
- Each .noise makes two plots (the spectrum, then the integrated noise), so the spectrum of the k-th analysis is in plot noise(2k-1).
- Letting the gate nets free lowers the tank noise on the off side of the cycle by about 1%, so the rise that defines the gate group is clipped at zero below a 5% tolerance and fails beyond it.
- Letting the tail node free moves the pair's own noise between the tank and the tail node, and the rise at the carrier came out negative at half the bias points. The tail node is therefore held in every noise run, and the tail noise reaches the phase through the measured pushing only. Tail noise near twice the carrier is not in the estimate.
- The gate inductors are 10 kH, because 1 H loaded the 54 kOhm gate bias resistors at the 1 kHz end of the sweep.
- In direct mode the switches tie each gate to the opposite tank node, so holding the gates sends the switch noise between two sources and freeing them lowers the tank noise. Direct mode therefore has no gate group, and its tank group is taken with the gates free.
- Freeing vb changes nothing at the carrier, so the vb group's carrier covariance is rounding. Its cross term, taken from a difference of densities, exceeded the geometric mean of the two own terms and made the carrier noise power negative, which stopped the first runs at tt and ss_hot. Every covariance now has its cross term limited to that mean.
