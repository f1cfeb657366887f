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

Open before the layout key is set: a tighter floorplan that keeps the tank capacitors beside the pairs, the padding
retuned on the extracted core, and either fewer drawn fingers or a netlist with the fingers merged, given to
signoff as the project's own extraction. Magic's own `ext2spice merge aggressive` on the flattened cell gives 109
devices with M multipliers (the pair as two devices of M 72) and the same total parasitic capacitance (4.21 pF)
within 0.1%. It is a candidate once it is shown to match the schematic.
