# Ideal tank with a cubic sustaining element

The first test tank was sustained by a cubic conductance (3 mS small-signal against 1 mS of loss). Its mean-square ISF came out 0.576 instead of 1/2, and it moved with the number of cycles left out after each kick (c1 of 1.07 with 5 cycles, 1.20 with 8). The cubic term puts harmonics on the tank voltage, so the frequency follows the amplitude and the phase keeps moving while the amplitude recovers.

The test tank now uses a conductance set by the tank energy (v^2 + (w L i)^2), which is constant for a sinusoid. The tank stays sinusoidal, the amplitude recovers within a few cycles, and the mean-square ISF is 0.502 at a 2 ps step and 0.504 at 4 ps. When the kicks were still placed from a nominal period, the 4 ps step moved the frequency by 0.1% and the kick phases drifted into a 190 degree gap, which the ISF check rejected. The kicks are now placed on the unkicked run's own crossings.
