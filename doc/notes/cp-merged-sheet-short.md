# Pump sheet shorted by two drawings in one place

The follower boost and the vmid buffer were drawn in cp.sch at the same time, and both were placed in the free area
below the follower, around x 3000 to 4000 and y 1500 to 1760. Each sheet netlisted cleanly on its own. Merged, the
wires of one touched the pins of the other, so xschem joined vdd to vss and several buffer and boost nets to the
supplies, and exited with code 10 while still writing a netlist. `make netlists` stopped on the exit code, so no bench
ran on the shorted cell.

The buffer was moved 700 units down, clear of the boost, with its labels unchanged, and duplicate label names were
renumbered. The merged netlist was then compared device by device with the two sheets it came from: all 158 devices
have the nets they had on their own sheet (commit e09d00d, 2026-12-24).
