# Tank capacitance of the resized vco_core layout

The resized core (design review case R1) sets its frequency by fixed capacitance. The layout follows the schematic
device for device. The PMOS pair is a quad of four kit cells (w 5, l 0.35, 14 fingers each), MP1 at lower left and
upper right, so that the mirror about the centre line swaps the halves as before. The pair's wells are tied to vdd at
the ring column that the two cells of each row share, through a vdd track added to the pair's channel. The stubs
follow the cell: they take every second inner drain column, drain and gate in turn, and the upper row swaps the two,
so that one stub column carries one tank node across the channel. The fixed capacitor XCF is drawn as two
anti-parallel halves of 7.07 x 7.07 um at the inner ends of the NMOS row, where both tank tracks run, and the boost
slice XMTC, XMSCP, XMSCU and XRDC sits beside the band slices. The cell is 398.0 x 305.7 um (121,650 um^2, against
352.7 x 302.3 um before), wider because the bottom row now carries fourteen 8.2 um bank units and a third varactor
section.

The values that are retuned after each extraction (XMT's units, the fingers of the three varactor sections, the side
of each XCF half and the side of XCMP and XCMN) are set in one block at the top of `layout/vco_core.tcl`. XMT is drawn
as two equal cells, so its units must be even.

The LVS that the sign-off runs compares MIM capacitors with their plates in order, so two anti-parallel halves do not
merge into one device. The schematic therefore carries XCF as XCF1 and XCF2, 100 um^2 together.

## Capacitance on the tank nodes

Summed from the extracted netlist (`make pex`) of commit 5076d5f, 2026-12-23, capacitance only. The plate terms are
Magic's met3-to-met4 terms between the two plates of each MIM capacitor, taken from bare kit cells of the same sizes
(119.2 fF at 37 um, 18.0 fF at 14 um, 6.53 fF at 8.2 um, 4.95 fF at 7.07 um, 3.01 fF at 5.4 um). The wiring is the
rest.

| Other net | tank_p (fF) | of which plate terms | tank_n (fF) | of which plate terms |
|---|---|---|---|---|
| vss | 62.3 | | 59.1 | |
| psrc | 13.4 | | 13.4 | |
| vdd | 9.5 | | 10.1 | |
| the other tank node | 28.8 | 9.9 (XCF1, XCF2) | 28.8 | 9.9 |
| gate net (gate_n, gate_p) | 25.9 | 18.0 (XCC) | 26.6 | 18.0 |
| bank nodes | 55.2 | 45.7 (seven 8.2 um units) | 54.4 | 45.7 |
| mode capacitor node | 3.4 | 3.0 | 3.7 | 3.0 |
| varactor node | 120.0 | 119.2 (XCVP, XCVN) | 120.0 | 119.2 |
| bias, mode and band nets | 7.4 | | 9.0 | |
| total | 325.9 | 195.8 | 325.0 | 195.8 |

The wiring alone is 130 fF on tank_p and 129 fF on tank_n, against about 169 fF on the first layout. Most of the
saving is the psrc term, 13 fF against 50 fF, because the pair's fingers are fewer. The vdd term is new and comes from
the pair's well tie and the vdd track under the tank tracks of the pair's channel. The extracted netlist holds 98
devices after the merge (343 in Magic's netlist, finger by finger), against 90 before.

## Core bench on this extraction

`signoff run signoff/vco_core.toml` on commit 5076d5f, 2026-12-23, passed every check: DRC in both decks, LVS, the
extraction, the layout fault and core_out_of_triode. The core bench took 23 to 30 s a corner. The amplitude is the
smallest differential amplitude over the bench's six reads, and the frequencies are read from the same run's
waveforms at vctrl = vdd/2.

| Corner | vgd_margin_v | vt_pair_v | amp_min_v | Band 0 | Band 7 |
|---|---|---|---|---|---|
| tt | 0.101 V | 0.719 V | 0.758 V | 4.591 GHz | 5.294 GHz |
| ss_hot | 0.292 V | 0.649 V | 0.001 V | no oscillation | 5.100 GHz |
| ff_cold | 0.015 V | 0.753 V | 0.980 V | 4.810 GHz | 5.484 GHz |
| ss_cold | 0.048 V | 0.782 V | 0.001 V | no oscillation | 5.569 GHz |
| ff_hot | 0.342 V | 0.641 V | 0.400 V | 4.339 GHz | 5.045 GHz |

At ss_hot and ss_cold band 0 does not start in coupled mode. The bench's kick decays, with a time constant of about
30 ns at ss_cold and 70 ns at ss_hot, and the NMOS gates sit at their threshold (0.783 V against 0.782 V at ss_cold).
Band 7 runs at both corners once the band steps. On the schematic of the same commit band 0 does start at both
corners (0.17 V at ss_hot and 0.64 V at ss_cold after 45 ns, `signoff sim --schematic`), and at ss_hot band 7 runs at
5.753 GHz against 5.100 GHz extracted. The most likely cause is the slower extracted tank. The coil's parallel
resistance falls with the frequency, and in the largest band the pair's gm at the start no longer covers the loss.
The triode margins printed at those two corners are therefore band 7's alone, and the bench passes them although
band 0 never oscillates. No size was changed here, so the retuning on this extraction has to restore the start.

## Sizes changed by the second resize

The second resize (note Second resize of the oscillator core) changed most of the sizes above. The block at the top of
`layout/vco_core.tcl` now also sets the pair's well net, the NMOS fingers, the side of XCC, the length of XRSH and the
width of XRDC. The PMOS pair's wells moved from vdd to psrc, the NMOS pair went from W 48 with 8 fingers to W 96 with
16 (two cells of 8), XCC from 14 to 18 um a side, the lvt and standard varactor sections from 7 and 3 fingers to 15
and 6, each XCF half from 7.07 to 3.5 um a side (24.5 um^2 together), XCMP and XCMN from 5.4 to 6.2 um, XMT from 22
to 20 units and XRDC from W 2 to W 4. The PMOS pair's size, the hvt varactor section, the bank and XRSH (L 16) were
kept. The cell grew to 412.9 x 305.7 um, and the capacitance table and core bench figures above belong to the first
resize.
