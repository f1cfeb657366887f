# Oscillator phase-noise trials

## Problem

The ISF estimate missed the vco_phase_noise row (at most -100 dBc/Hz at 1 MHz, coupled mode) at every corner, with -93.1 dBc/Hz at tt, -90.0 dBc/Hz at ss_hot and -87.8 dBc/Hz at ff_cold (isf bench on the schematic of the core of main commit 46dfb24, 2026-12-22). At tt the groups were tank -106.3, gate -118.4, vb -100.5 and tail -94.2 dBc/Hz, with a pushing of -181.9 MHz/mA and 5.13 mW in the core. At ff_cold the tail gave -88.1 dBc/Hz, and at ss_hot the vb group gave -90.2 dBc/Hz. The oscillator also moved by 41.7 MHz between direct and coupled mode at the same band code and vctrl, against about 16 MHz in the loop budget, and relock failed where the search residual is 55 MHz.

The trials were made on the branch vco-noise, each as one commit. Every phase-noise figure below is an ISF estimate from the isf bench on the schematic, and every other figure is a schematic figure. All runs are of 2026-12-22.

## Trial 1, slices steered from the filtered gate

The tail node had been thought to carry the tail devices' own flicker noise. A .noise run with per-device output, at two bias points of the isf noise deck at tt (band 4), showed otherwise. Of the 2.2e-20 A^2/Hz into the held tail node at 1 MHz, the reference devices of the bias block (MN1, MN2, MP1 and MP2 in bias) gave 89%, the main tail MT 1.8% and each PMOS pair device 1.2%. That noise reaches itail through the 400 uA output mirror MO1, which is 40 times MN1. The band slices MTA and MTB took their gates from the diode node itail without a filter, so in band 4 the two units of MTB mirrored it into the tail with a gain of 0.5. Only the main tail sat behind the 19 kHz gate filter. This also explains the corner spread, because the lock band is 3 at ff_cold, where the four units of MTA are on, and 7 at ss_hot, where every slice is off.

The gates of MTA and MTB were moved to pbias, so the slices share the main tail's filter. Switching their gates on pbias had moved the tail current by about 0.5 mA at every band change (note "Tail mirror noise and the slow filter at start-up"), so the slices are now switched in their drains. MSAP (W 40) and MSBP (W 20) steer the slice current into psrc, and MSAU and MSBU (same widths) steer it into a dump resistor to vss (RDA, res_high_po W 2 L 19, and RDB, W 1 L 19). The dump resistors hold the dumped drain near psrc, so the slice gate charge hardly changes at a band change. In band 4 at tt the dumped drain of MTA sat at 1.33 V against 1.38 V on psrc, and the steered drain of MTB at 1.44 V, a drop of 51 mV in MSBP.

Run of commit c8b01f6 at tt: coupled mode -97.7 dBc/Hz, tail -103.6, vb -99.9, tank -106.5, gate -117.8 dBc/Hz. The cost is the dumped slice current, so the core takes 5.82 mW in band 4, 0.69 mW more than before. The frequency step at a band change was not measured.

## Trial 2, filtered level-shift mirror

The gate of MSH2 was taken from ishift through RSF (res_xhigh_po W 0.35 L 136, about 1 Mohm) with CSF (MIM 40 x 40 um, about 3.2 pF) to vss, a pole near 50 kHz. This keeps the flicker noise of the bias block and of MSH1 off vb. MSH1 and MSH2 grew from W 2 L 2 to W 4 L 4, so the flicker of MSH2 falls by 6 dB while the mirror keeps its W/L. The filter is outside the start-up path, because ishift flows whenever the bias block is on and does not switch with vco_en. After bias_en rises, vb settles with a time constant of about 3 us (hand estimate, not simulated).

Run of commit 00ebb58 at tt: coupled mode -101.2 dBc/Hz, vb -110.9, tail -103.6 dBc/Hz, the other groups unchanged.

## Trial 3, slower tail gate filter

A per-device .noise run at one bias point after trial 2 gave 2.6e-21 A^2/Hz into the tail node at 1 MHz. The bias block still gave 64% of it through the main tail's gate filter, MT 16% and the conducting PMOS pair device 15%. MT's own part was mostly channel thermal noise, so a tail of four times the gate area (L 1, W 64 a unit, MD and the slices alike) lowered the density by only 1.7 dB in the same run. RF was therefore raised from 300 kohm to 1.2 Mohm (L 40.7 to 163), which moves the gate filter pole from 19 kHz to about 5 kHz. MFS still shorts RF for 350 ns after vco_en rises, so the start is unchanged, but the small step as MFS opens now decays with a time constant of about 34 us.

Run of commit 5be6233 at tt: coupled mode -103.2 dBc/Hz, tail -108.0, vb -111.0 dBc/Hz. At the same bias point the tail node now takes 9.5e-22 A^2/Hz, 43% from MT (27% thermal) and 42% from the conducting pair device, so a still slower filter would gain little.

## Trial 4, mode capacitor

A differential switched capacitor was added across the tank (CMP and CMN, MIM 4.8 x 4.8 um, with MMC, nfet_01v8 W 32 nf 4, on while mode is high). It is 0.55 of bank bit 0 in area and switch width, and it adds in coupled mode about the capacitance that the gate nets add in direct mode. RMP and RMN bias the switch nodes from modeb, as the bank bits do.

Run of commit 03dcab5 at tt: at the isf lock point (band 5, vctrl 0.882 V) the coupled and direct frequencies are 4.9995 GHz and 4.9994 GHz, a step of 0.1 MHz against 41.7 MHz before. The lock band at 5.0 GHz moved from 4 to 5, and the phase noise moved by less than 0.1 dB. The step is not cancelled as well at the other corners, where coupled mode runs 19.3 MHz above direct mode at ss_hot and 2.5 MHz below it at ff_cold.

## Oscillator rows

The vco bench was run at tt after trials 3 and 4.

| Figure | Limit | Commit 5be6233 | Commit 03dcab5 |
|---|---|---|---|
| f_low_ghz | at most 4.81 | 4.637 | 4.594 |
| f_high_ghz | at least 5.03 | 5.318 | 5.256 |
| band_overlap_pct | at least 30 | 52.9 | 53.0 |
| kvco_b0_mhz_v | at least 150 | 162.4 | 158.8 |
| kvco_b7_mhz_v | at most 250 | 215.9 | 210.3 |
| direct_start_margin | at least 1.2 | 1.72 | 1.71 |
| coupled_amp_margin | at least 1.0 | 1.40 | 1.38 |
| vgd_margin_v | at least 0 | 0.118 | 0.128 |
| start_ns | at most 820 | 209.2 | 209.3 |

At ss_hot on commit 03dcab5 every one of these rows holds as well: f_low_ghz 4.433, f_high_ghz 5.055, band_overlap_pct 44.2, kvco_b0_mhz_v 151.0, kvco_b7_mhz_v 191.2, direct_start_margin 1.46, coupled_amp_margin 1.10, vgd_margin_v 0.240 and start_ns 214.2. The margins that shrank are f_high_ghz, which the mode capacitor lowers with the whole coupled tuning range, and coupled_amp_margin (1.14 to 1.15 at ss_hot on main). The vco bench was not run at ff_cold, where main had the least vgd_margin_v (0.035 V).

## Corners

The isf bench at every corner on commit 03dcab5, phase noise at 1 MHz in dBc/Hz:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl (V) | 5, 0.882 | 7, 0.965 | 3, 1.108 |
| coupled mode, total | -103.1 | -99.7 | -103.1 |
| tank group | -106.6 | -108.5 | -106.6 |
| gate group | -117.5 | -108.9 | -120.0 |
| vb group | -110.2 | -101.7 | -112.3 |
| tail through the pushing | -108.1 | -109.6 | -107.0 |
| direct mode, total | -103.7 | -104.0 | -103.5 |
| pushing (MHz/mA) | -179.0 | -165.5 | -178.1 |
| coupled-mode power (mW) | 5.82 | 5.24 | 6.63 |

The row is met at tt and ff_cold and missed at ss_hot by 0.3 dB.

## Trial 5, vb bypass (not kept)

A per-device .noise run at the twelve coupled-mode bias points of the isf noise deck at ss_hot (band 7, vctrl
0.965 V, commit bb8f308) split the vb group's noise at 1 MHz: MSH2's channel thermal noise 61%, its flicker noise 18%,
RSH 10%, the vcm sense resistors RS1 and RS2 10%, the bias block 1%. The node sees about 24 kohm against 2.2 pF, a pole
near 3 MHz, so nothing filtered that noise at 1 MHz. MSH2 runs at 10.4 uA with 0.39 V of overdrive; the kit gives its
channel thermal noise as about 3.5 times the long-channel 4kT(2/3)gm, which was not looked into further.

On the branch noise-vb (commit 6effd0f), CVB grew from 16 x 16 um (0.5 pF) to six 40 x 40 um MIM units, about 21 pF,
a pole near 0.3 MHz. The isf bench then met the row at every corner (ISF estimate on the schematic, 2026-12-22):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl (V) | 5, 0.897 | 7, 0.972 | 4, 0.786 |
| coupled mode, total (dBc/Hz) | -104.0 | -104.3 | -103.9 |
| vb group (dBc/Hz) | -126.2 | -123.1 | -120.6 |
| tail through the pushing (dBc/Hz) | -107.8 | -109.3 | -107.0 |

The rest broke. vb follows the tank common mode with a time constant of about 0.57 us instead of 8 ns, and the common
mode moves with vctrl, so the bypass puts a lag into the tuning path near the loop bandwidth. On the same commit the
vco bench at tt missed band_overlap (27.6%), kvco_vmid_lowest_band (143.6 MHz/V) and coupled_pair_out_of_triode
(-0.176 V), because its reads fall before vb settles; the model bench at ss_hot gave a least bandwidth of 0.19 MHz, a
phase margin of 37.9 degrees and no relock within 20 us; the loop bench at ss_hot found no band that reaches 5.0 GHz.
The bypass was not kept. A filter on vb needs a path that keeps vb's tracking of vcm fast, for example filtering only
MSH2's gate, as trial 2 did, with a larger or quieter MSH2.

## Next change

The vb group sets ss_hot, 9 dB above its tt value. Its split between the bias block's remaining flicker, MSH2's own flicker and the thermal noise of the level-shift resistance (RSH with the vcm sense resistors, about 21 kohm at 125 C, which the 0.5 pF CVB leaves unfiltered at 1 MHz) was not measured, and a per-device .noise run at the ss_hot bias points should come first. If the resistors dominate, vb needs a bypass near 20 pF, which slows its tracking of vcm to about 0.4 us and must be checked on a locked mode switch. The mode step must then be measured with the mode-switch bench at every corner and the typical block set regenerated, so that the loop model's jitter and relock rows are rerun with this core.

## Status

Trials 1 to 4 are in the core again (commit 9247f71, which reverts their removal). Before any bench ran on them at
ff_cold, three benches there stopped in the operating point, which led to the fixes in the note "Operating point of the
oscillator decks with the divider". The typical block set and the trim table were then regenerated (band 7 now takes
pump code 15 like the others), and the clean-clone run of commit 73e3433 (2026-12-22, SIGNOFF OPEN) ran every bench on
them at every corner. Its figures, on the schematic, with the model rows from the model with these blocks:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco: f_low_ghz, f_high_ghz | 4.594, 5.256 | 4.433, 5.055 | 4.705, 5.357 |
| vco: coupled_pair_out_of_triode (V) | 0.128 | 0.240 | 0.045 |
| isf: pn_1mhz_dbc (ISF estimate) | -103.1 | -99.7 | -103.1 |
| model: bw_low_mhz, bw_high_mhz | 1.00, 2.45 | 0.79, 2.36 | 1.04, 2.38 |
| model: pm_deg | 68.5 | 69.6 | 64.8 |
| model: jitter_ps | 0.84 | 1.17 | 0.87 |
| model: relock_us | 1.96 | 3.54 | 1.41 |
| loop: settle_error_ps, drift_ps | 11.0, 1.12 | 13.9, 4.32 | 2.54, -1.58 |
| loop: power_mw | 27.0 | 23.8 | 30.5 |
| divider: div_margin | 1.95 | 1.65 | 1.95 |

The jitter and relock rows are met at every corner; the phase-noise row is missed at ss_hot by 0.3 dB.
