# Transistor loop runs that started in different divider states

The loop bench runs the whole transistor loop twice, first with the pump three-stated to find the fb edges and the
free-running drift, then with the reference placed 250 ps ahead of fb and the pump enabled. In the first version the
second run's fb edges were 1.86 ns (nine VCO cycles) away from the first run's, so its preset error read 1.86 ns instead
of 250 ps. The counters leave their power-up state in the first nanoseconds, and which state they land in depends on the
time steps ngspice takes there. The two runs had their reference edges and the pump-enable breakpoints at different times
from the start, so the steps differed.

The reference now starts after 20 ns in both runs, and the pump-off run puts its enable breakpoint beyond the end of the
run. Both runs take the same steps until the counters are counting, and the preset error reads 250 ps.

The two runs have since become one (note Run time of the loop bench). The deck stops one period before the judged
cycles, moves the reference to lead the last fb edge by the preset and sets the pump enable, then resumes, so the
pump-off and pump-on cycles share one divider state by construction.
