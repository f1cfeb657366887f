# Model bench stopped on a lock point at the end of the pump sweep

In the CI run of commit 5987dfe the model bench exited at every corner with "1.45 V lies outside the pump sweep,
0.35 to 1.45 V". A lock point that the tuning curve does not reach inside the working range is placed at the range
end, vdd - 0.35 V, which is 1.4500000000000002 V in floating point at 1.8 V. The pump sweep's last grid value is
1.45 V as ngspice writes it, so the point lay a rounding error past the sweep and `trim.pump_current` refused it.

`trim.pump_current` now reads a point within 1 uV of either sweep end at that end and still refuses anything further
out. The tests cover both sides: the range end at 1.8 V and points 0.5 uV past either end are read at the end, while
points 2 uV and 100 uV past either end fail.
