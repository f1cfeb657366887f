# Time step of the kicked runs

At a 2 ps step the isf bench took 9.5 minutes at tt, against a budget of 5 minutes a corner, because each mode needs an unkicked and a kicked run of about 150 ns. At 4 ps (50 steps a cycle) one mode takes 2 minutes. On the schematic (tt, coupled mode, band 4, vctrl 0.968 V) the carrier reads 12.5 MHz higher, the rms ISF rises from 1.363 to 1.396, c0 from 1.499 to 1.544, and the phase noise at 1 MHz from -92.98 to -92.81 dBc/Hz. The bench runs at 4 ps, and the lock search runs at the same step, so that it finds the vctrl of 5.000 GHz for the same numerical frequency.
