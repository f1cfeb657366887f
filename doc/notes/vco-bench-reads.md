# Oscillator bench reads, loads and run time

The first bench started every tuning point from the operating point with a kick and read it from 25 to 40 ns, while the varactor wells, the gate bias and the tank common mode were still settling, so the curves carried 15 to 25 MHz of start-up error. It loaded pout with 5 fF, drove the control pins with ideal steps, judged the direct start in two bands only and read the pair's threshold from a device inside vco_core.

The bench was changed to step one running oscillator through every point in a single transient. Coupled mode goes through the bands in Gray order, up and down the vctrl range in turn, so that a band change never moves vctrl and never switches two band bits at once. Direct mode follows at the bottom of the range, where its amplitude is least, through all eight bands. Each point is held 17 ns after a vctrl step, 20 ns after a band or mode change and 32 ns after a band bit falls, and read over its last 7 ns. A falling band bit switches its bank capacitor in only as the bank nodes discharge through their bias resistors, and in the first complete run the change from band 6 to band 2 in direct mode moved the frequency by 200 MHz over the 20 ns after it, so that read drifted by 77 MHz. The first attempt with 20 and 25 ns holds stopped at 990 ns on a too small time step where band 2 changed to band 1 in direct mode, with two band bits switching together.

A vctrl step couples into the varactor wells through the varactor capacitance and recovers with the 15 ns well time constant, so each read still carries about 1 MHz of that recovery. The bench prints the largest change of frequency between the two halves of a read window as settle_drift_mhz. The reads of neighbouring points carry nearly the same error, so the slopes by quarter move by a few MHz/V at most.

pout drives the real counters cell, which in turn drives the prescaler's modulus input, and fb and clk carry 15 fF and 5 fF. The counters make each nanosecond of the transient about 2.5 times slower (1 s against 0.39 s in a trial at tt), so the bench takes 13.5 minutes at tt without the start run and 15.7 minutes at ss_hot with it (commit 0add6c0, 2026-12-22), not the 10 minutes it was given.

The threshold of the NMOS pair comes from a kit nfet_01v8 of the pair's size placed in the deck, biased at the pair's mean gate and drain voltages over the first read.

The start run ends on ngspice's stop condition. When it watched amp_ok itself, the false assert at enable (vco-start-common-mode.md) stopped the run at 29 ns at tt, and the condition now watches a bench probe that is amp_ok while pk_clr is low. A stop condition on a vector that is not saved never fires, so that run went on to 1 us and over the 30-minute limit at ff_cold.

## Replaced parts

The sweep order, the first hold and the counters load above were later replaced, and the note Oscillator bench
started in direct mode, and its run time describes what the bench does now. The sweep starts in direct mode and reads
the direct amplitudes of all eight bands before it switches to coupled mode and retraces the bands. Only bands 0 and 7
are read at all five vctrl values. The counters stand as 68 fF on pout with mc held low, so the run times above belong
to the deck with the transistor counters. The coupled-mode holds and read window, the settle_drift_mhz figure and the
start run's stop condition are unchanged. The threshold probe now sits at the first coupled read that oscillates.
