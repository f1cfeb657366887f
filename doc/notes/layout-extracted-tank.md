# Tank capacitance of the first vco_core layout

The first layout (layout/vco_core.tcl, DRC and LVS clean, 389 x 302 um) puts far more capacitance on the tank than
the 15 fF a side that the schematic carried as an estimated wire load. Summed from the extracted netlist
(`signoff extract`, capacitance only), the wiring on each tank node is about 179 fF: 60 fF to vss, 50 fF to psrc
(mostly inside the PMOS pair's fingers), 41 fF from tank_p to tank_n, which counts about twice in the differential
mode, and the rest to the gate, bank and varactor nodes. That is after the layout was reworked once, from 256 fF,
by moving the PMOS pair's drain and source straps to the ends of the fingers and keeping the tank trunks on met5.

Magic also puts a met3 to met4 term between the two plates of every MIM capacitor, about 0.09 fF/um^2 (23.3 fF on a
bare 16 x 16 um cap_mim_m3_1). Inside the capacitor the MIM top plate sits between those metals at the potential of
met4, so the term most likely counts capacitance that the kit's MIM model already holds. It is in the netlist that
the benches simulate, so the design is tuned with it.

In a scratch run of the loop bench at tt on the extracted core (2026-12-22, layout of this note on the schematic of
commit 73d4f62 with the 5.4 um mode capacitor and without the wire-load capacitors), band 7 spans 4.616 to 4.752 GHz,
against 5.071 to 5.257 GHz on the schematic, so the extracted tank holds about 21% more capacitance, roughly
0.4 pF a side. The padding capacitors (CFP and CFN, 14.4 x 14.4 um, about 0.43 pF each) are about that much, so
removing them alone would leave no margin. The oscillator bench on the same netlist ran over its 20-minute limit for
the tuning sweep, because Magic extracts every finger as its own device: 412 devices against 86 in the schematic,
233 of them lvt PMOS fingers of the pair, the tail and the filter capacitor.

A scratch trial of band 7 at tt on the extracted core (2026-12-23, oscillator staircase of five vctrl points) shows
how far the padding reaches. With the 14.4 um padding the band spans 4616 to 4752 MHz, and with 7.0 um padding (the
schematic and the layout script changed together, LVS clean) 4938 to 5098 MHz, so each square micrometre of padding
taken out raises the band by about 2.1 MHz. Taking out the rest (49 um^2) would give roughly 5.20 GHz at the top of
band 7, still about 55 MHz under the schematic's 5257 MHz, and at ss_hot the schematic has only 11 MHz of margin at
the top of the range. The padding alone cannot absorb the layout, so the wiring must come down as well.

## Fix

The padding capacitors CFP and CFN and the two wire-load capacitors are gone from the schematic and the layout, and
the bottom row was reordered so that the tank track ends at the varactor coupling capacitor: the varactors and their
well resistors now sit outside it, and the capacitor is mirrored so that its top plate faces the bank. The wiring
on each tank node fell from about 180 to 169 fF (53 fF to vss, 50 fF to psrc, 41 fF to the other tank node). A
trial that moved the whole capacitor row up beside the NMOS pair, to shorten the met5 trunks, gave 170 and 173 fF on
the two nodes, because the tank tracks of the pair's channel then ran the full width of the row, so it was not kept.
Most of what is left lies inside the PMOS pair (drain columns beside source columns and gates) and in the fringe of
the tank tracks, so a tighter floorplan would gain perhaps 15 fF, about 20 MHz.

The corners favour the layout over the padding. The kit's MIM capacitance moves with the corner and wire capacitance
does not, and at ss_hot the padding had held the top of band 7 to 5.041 GHz on the schematic. Oscillator staircases
on the reordered layout without padding (scratch runs of 2026-12-23, on the layout just before commit 94eb395):

| Point | Schematic with padding | Extracted, no padding |
|---|---|---|
| band 7 at tt, vctrl 0.35 to 1.45 V | 5058 to 5242 MHz | 5063 to 5231 MHz |
| band 7 at ss_hot, vctrl 1.36 V | 5041 MHz (coverage_high, CI run of eab35eb) | 5107 MHz |
| band 0 at ff_cold, vctrl 0.35 V | 4696 MHz (coverage_low, CI run of eab35eb) | 4722 MHz |

The oscillator bench at tt on the same layout gave f_low 4.661 GHz, f_high 5.233 GHz, band overlap 57.0%, Kvco at
vmid 155.2 MHz/V in band 0 and 190.6 MHz/V in band 7, with every oscillator row met.

The benches simulate the project's own extraction (`make pex`): `layout/extract.tcl` runs Magic's capacitance-only
extraction of the flattened core with the same Magic settings as `signoff extract`, and `layout/merge.py` joins
parallel fingers into one instance with m set to their count, which takes the core from 410 devices to 107. On band 7 at tt it gives the same
frequencies as Magic's finger-by-finger netlist within 0.05 MHz, and the staircase ran in 73 s alone against more
than 3 minutes for the finger-by-finger netlist with four runs sharing the machine.

The first clean-clone run on this extraction (commit fb2b230, 2026-12-23) failed the vco and model benches at
ff_cold: ngspice printed `Error: 6.27711e+164, 2 out of range for ^` in the body of one segment of the tail-filter
resistor RF while it searched the operating point. Magic extracts the eight segments that the layout folds RF into
as eight resistors, and their inner nets hold only a few fF of wiring, so the search could run them far off. The
schematic draws RF as one resistor, and no run of it had failed. `layout/merge.py` now also joins resistor segments
whose inner nets touch nothing else into one resistor of their summed length (RF, the delay resistor RD and the
mirror filter RSF), and moves each capacitor on an inner net to the nearer end, which leaves 90 devices.
