# Pump sweep of the loop bench away from tt

The loop bench failed at ss_hot and ff_cold before any loop run, in the pump sweep that gives the time-stepped model its
currents. The pump bench writes the sweep step with six decimals, and over the working range at 1.71 V or 1.89 V the
step of 45 points is not a six-digit number (22.95 mV and 27.05 mV). The error of the last point then reaches about
20 uV, and the check of the swept grid against the asked grid, held to 1 uV, refuses it. At tt the step is exactly
25 mV, so the fault did not show there.

The loop bench now asks for points 25 mV apart from 0.35 V up to vdd - 0.35 V, which the sweep holds exactly at every
supply.
