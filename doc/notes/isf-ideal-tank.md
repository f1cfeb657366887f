# Ideal tank with a cubic sustaining element

The first test tank was sustained by a cubic conductance (3 mS small-signal against 1 mS of loss). Its mean-square ISF came out 0.576 instead of 1/2, and it moved with the number of cycles left out after each kick (c1 of 1.07 with 5 cycles, 1.20 with 8). The cubic term puts harmonics on the tank voltage, so the frequency follows the amplitude and the phase keeps moving while the amplitude recovers.

The test tank now uses a conductance set by the tank energy (v^2 + (w L i)^2), which is constant for a sinusoid. The tank stays sinusoidal, the amplitude recovers within a few cycles, and the mean-square ISF is 0.4995 at a 1 ps step and 0.5017 at the bench's 2 ps step. A 4 ps step moves the frequency enough that the kick phases drift and leave a 190 degree gap, which the ISF check rejects.
