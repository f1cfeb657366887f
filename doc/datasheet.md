# armswing-synth datasheet

armswing-synth is an integer-N charge-pump PLL that multiplies a 156.25 MHz reference by N = 32 or 31 to a 5.000 GHz or
4.84375 GHz local oscillator. It runs from 1.8 V +-5% over -40 to 125 C on SKY130 (sky130A). Every figure on this page
comes from the clean-clone sign-off run of commit d0e9078 on 2026-12-24, at the five corners of the specification, unless another run is named. Block figures are
transistor-level simulations in which the oscillator core is the extraction of its layout (capacitance only) and every
other cell is its schematic netlist. Phase noise is an ISF estimate from those simulations. Loop dynamics, jitter and
relock are model figures, from the loop model with block parameters measured on the same netlists at the same corner. The settling figure comes from a mixed run, a behavioural oscillator and
divider around the transistor pump, and the other lock figures from the whole loop on transistors.

## Operation

The VCO is a complementary cross-coupled LC oscillator on an external 1.0 nH coil (Q = 10). In coupled mode, the normal
mode, each NMOS gate is driven from the opposite tank node through a MIM capacitor and biased through a res_high_po
resistor from vb, a copy of the tank common mode shifted down by XRSH, so the NMOS pair stays out of triode at full
swing. Transmission gates across the coupling capacitors give direct coupling, which is the start-up mode and the
fallback. Tuning is by three sections of PMOS varactors, AC-coupled to the tank and biased from vvar. The C-V step of
the standard section lies about 0.35 V below that of the lvt section. A 3-bit MIM bank gives eight overlapping bands,
and a fixed differential capacitor sits across the tank. The tail slices that the band bits and direct mode add share
the main tail's gate, filtered at about 5 kHz, and switch in their drains, steering their current into the tail or
into a dump resistor. A switch shorts the tail filter while the oscillator is disabled and for about 350 ns after
enable, so the start is not slowed. The mirror that sets vb takes its gate through a filter near 50 kHz. A switched
mode capacitor across the tank adds in coupled mode about the capacitance that the gate nets add in direct mode. On
the core before both resizes, a mode switch in band 7 at vmid moved the frequency by -7.6 MHz at tt, -23.3 MHz at
ss_hot and -6.5 MHz at ff_cold (extracted core of commit dde70c9, the same core as that of the sign-off run, mode-switch run of
the model bench, 2026-12-23).

The core's sizes are those of its third resize (commit 1c31368), on which every figure on this page was measured.

| Device | Size |
|---|---|
| PMOS pair (XMP1, XMP2) | pfet_01v8_lvt, W 140, L 0.35, 28 fingers, wells on psrc |
| NMOS pair (XMN1, XMN2) | nfet_01v8, W 144, L 0.15, 24 fingers |
| coupling capacitors (XCC1, XCC2) | MIM 16 x 16 um |
| gate bias resistors (XRG1, XRG2) | res_high_po W 0.35, L 19 (about 20 kohm) |
| level shift (XRSH) | res_high_po W 0.35, L 10 |
| lvt varactor section (XMVP0, XMVN0) | pfet_01v8_lvt, W 5, L 0.35, 15 a side |
| standard varactor section (XMVP1, XMVN1) | pfet_01v8, W 5, L 0.5, 6 a side |
| hvt varactor section (XMVP2, XMVN2) | pfet_01v8_hvt, W 1, L 2, 4 a side |
| varactor coupling and bias (XCVP, XCVN, XRVP, XRVN) | MIM 37 x 37 um, 4.3 kohm |
| bank, bits 0 to 2 | 1, 2 and 4 MIM units of 8.2 x 8.2 um a side, one nfet_01v8 W 120 switch per pair of units, bias resistors L 13 |
| mode capacitors (XCMP, XCMN) | MIM 6.2 x 6.2 um |
| main tail (XMT) | 20 units of pfet_01v8_lvt W 32, L 0.5 |
| tail slices | 4 units while band2 is 0, 2 units while band1 is 0, 8 units in direct mode |

The tank drives a CML output buffer (lo_p, lo_n into 100 fF differential) and a CML 4/5 prescaler. A TSPC program
counter and a swallow counter with a registered modulus control divide the prescaler's output to fb, with N = 4P + S.
A NAND-based tri-state PFD with a delayed reset compares fb with the buffered reference. The charge pump, whose up and
dn currents are matched by a replica branch and a rail-to-rail amplifier, drives a third-order passive filter. A
beta-multiplier bias block supplies every current, vmid, the pump reference iref = vmid/Rref with Rref matched to the
filter's R1, and vvar from a replica follower. A peak detector with two thresholds reports the tank amplitude as amp_ok.

The controller pll_ctrl runs on the reference divided by 2. It starts the bias and the oscillator, checks the amplitude
in direct and then coupled mode, searches the band with a 256-cycle frequency count, sets the pump code from the trim
table and reports lock. Its ports, sequence and registers are in doc/pll_ctrl.md.

## Ports of the loop

| Port | Direction | Function |
|---|---|---|
| ref | in | 156.25 MHz reference, CMOS levels |
| lo_p, lo_n | out | local-oscillator output, CML, into 100 fF differential |
| vctrl | analog | VCO control voltage (filter output), for test |
| fb | out | divider output, for test |
| clk | out | reference divided by 2, the controller clock |
| amp_ok | out | tank amplitude above the amp_sel threshold |
| band2, band1, band0 | in | VCO band; band 0 is the lowest frequency |
| mode | in | 1 coupled, 0 direct |
| vco_en | in | 1 runs the VCO tail |
| n_sel | in | 1 for N = 32, 0 for N = 31 |
| icp4 to icp0 | in | pump current code, Icp = iref x (code + 1) |
| cp_en | in | 0 three-states the pump |
| preset | in | 1 drives the pump output to vmid through the pump's own vmid buffer, so vmid itself carries no load |
| bias_en | in | 1 runs the bias block |
| amp_sel | in | amp_ok threshold select |
| pk_clr | in | 1 clears the peak detector |
| vdd, vss | supply | 1.8 V and ground |

## Performance

The limits are those of the specification. Figures are the worst over the five corners (tt, ss_hot, ff_cold, ss_cold,
ff_hot) unless a corner is named. Misses are listed in `signoff/pending` with their causes. The figures come from the
clean-clone run of commit 4cf28ab (2026-12-25).

| Parameter | Limit | Value | Source |
|---|---|---|---|
| Oscillator coverage, coupled mode | 4.81 to 5.03 GHz | 4.737 (ss_cold) to 5.194 GHz (ff_hot), worst ends | extracted core, vco bench |
| Band overlap, adjacent bands | at least 30% | 33.4% (ff_hot), 44.7% (ss_hot) and more elsewhere, from band ends read settled | extracted core, vco bench |
| Kvco at vmid, tt | band 0 at least 150, band 7 at most 250 MHz/V | 207.2 and 305.3 MHz/V, band 7 missed | extracted core, vco bench |
| Least local Kvco, bands 0 and 7 | | 78.0 MHz/V (ff_cold) | extracted core, vco bench |
| Direct-start margin over the amp_sel 0 threshold | at least 1.2 | 1.50 (ff_hot) | extracted core, vco bench |
| Coupled mode accepted by amp_sel 1 | at least 1 | 0.93 (ss_hot), 0.87 (ff_hot), missed; 1.45 (tt), 1.69 (ff_cold), 1.51 (ss_cold) | extracted core, vco bench |
| Start time, vco_en to amp_ok, direct mode | at most 820 ns | 214 ns (ff_hot) | extracted core, vco bench |
| NMOS pair margin from triode, coupled mode | at least 0 V | 0.072 V (ff_cold) | extracted core, vco bench |
| Divider margin over the highest VCO frequency, N = 31 and 32 | at least 1.05 | 1.05 (ss_cold), 1.65 to 1.95 elsewhere | extracted core, divider bench |
| Pump up and dn match, 0.35 V to vdd - 0.35 V | at most 2% | 1.05% (ss_hot) over codes 0, 9 to 13, 25 and 31, the most at code 31 | schematic, cp bench |
| PFD shortest up or dn pulse | at least 150 ps | 194 ps (ff_cold) | schematic, spe bench |
| Static phase error, 10 mismatch samples | at most 30 ps | 44.2 ps (ff_hot), missed at every corner | schematic, spe bench |
| VCO phase noise at 1 MHz, coupled mode | at most -100 dBc/Hz | -101.9 dBc/Hz (ss_cold), -106.2 to -110.2 elsewhere | ISF estimate, extracted core, isf bench |
| Closed-loop bandwidth after trim | 1.2 to 3.0 MHz | 0.89 (ff_hot) to 3.45 MHz (ss_cold), missed at both ends | model |
| Phase margin after trim | at least 55 deg | 67.1 deg (ss_cold) | model |
| Reference spur | at most -42 dBc | -63.7 dBc (ss_cold) | model with the transistor ripple |
| Integrated jitter, 10 kHz to 40 MHz | at most 1.5 ps (1.1 ps stretch) | 0.93 ps (ss_cold), 0.63 to 0.76 ps elsewhere | model with the ISF estimate |
| Relock after a locked mode switch | at most 5 us | no relock within the 20 us run (ff_cold), missed; 1.4 to 2.8 us elsewhere | model |
| Settling run, last 20 cycles | at most 30 ps | 12.8 ps (ff_cold) | mixed, loop bench |
| Transistor loop, VCO cycles per fb cycle | exactly 32 | 32 | transistors with the extracted core, loop bench |
| Transistor loop, correction of a 250 ps step in 10 cycles | at least 0.1 | 0.312 (ff_hot) | transistors with the extracted core, loop bench |
| Transistor loop, pump-off drift over the 10 cycles | within 12.5 ps | -3.81 ps (tt) | transistors with the extracted core, loop bench |
| Model against transistors, share of the loop's correction | at most 20% | 18.3% (ff_cold) | model and transistors, loop bench |
| Supply power, locked loop, coupled mode, tt | at most 36 mW | 28.0 mW | transistors with the extracted core, loop bench |

### Crossings of the supply and temperature range

The oscillator bench was also run once at the six crossings that the five corners leave out, on the extracted core of
the third resize (2026-12-24), and the bias bench on the unchanged bias block (2026-12-23, doc/crossings.md). At ss,
1.71 V and -40 C with high passives coupled mode does not oscillate in band 2 at the low end of vctrl in the bench's
sweep, and with typical passives it is accepted at 0.54 of its threshold. The other four crossings meet every
oscillator row. This is open.

### Direct mode

Direct mode is the start-up mode and the fallback. At the band and vctrl of the 5.000 GHz coupled-mode lock its phase
noise at 1 MHz is -110.8 to -112.2 dBc/Hz over the five corners, and the core draws 5.4 to 7.4 mW, against 5.1 to
7.6 mW in coupled mode. The figures are ISF estimates on the extracted core from `make isf-direct` on the tree of
commit 5f850e3, 2026-12-25 (doc/isf.md).

| Corner | Band, vctrl (V) | Direct-mode carrier (GHz) | Phase noise at 1 MHz (dBc/Hz) | Core power, direct (mW) | Core power, coupled (mW) |
|---|---|---|---|---|---|
| tt | 4, 0.986 | 4.976 | -111.6 | 6.66 | 6.66 |
| ss_hot | 6, 0.766 | 5.013 | -112.2 | 6.27 | 5.96 |
| ff_cold | 3, 0.893 | 4.953 | -111.6 | 7.43 | 7.56 |
| ss_cold | 2, 0.854 | 5.041 | -110.8 | 5.42 | 5.07 |
| ff_hot | 6, 0.917 | 4.992 | -110.8 | 6.27 | 6.00 |

### Noise assumptions

The jitter assumes a reference phase noise of -150 dBc/Hz, flat from 10 kHz to 40 MHz at 156.25 MHz, and a divider
floor of -155 dBc/Hz at fb, because ngspice devices are silent in transient. Every other source is simulated.

## Control codes

| Code | Setting |
|---|---|
| band2..band0 | 0 is the lowest band; the bank capacitor of bit i is in when the bit is 0 |
| mode | 1 coupled, 0 direct |
| icp4..icp0 | Icp = iref x (code + 1), codes 0 to 31, iref = vmid/Rref (10.2 uA at tt); the trim table sets the codes by band; the dummy follower's boost is rated for code 25 (208 to 334 uA over the corners), so codes 26 to 31 are for overrides and their one-sided pulses are not judged |
| n_sel | 1: N = 32 (5.000 GHz), 0: N = 31 (4.84375 GHz) |
| amp_sel | 0: amp_ok asserts at 55% of the 0.84 V nominal coupled amplitude, 1: at 65% |

amp_ok follows the tank envelope. After pk_clr is released, amp_ok must not be read for 100 ns.

## Registers of pll_ctrl

The registers are written through addr[3:0], wdata[7:0] and we, and read on rdata[7:0] one clk cycle after addr. Reset
values and the behaviour of each bit are given in the Registers section of the pll_ctrl manual.

| Address | Register | Bits |
|---|---|---|
| 0x0 | CTRL | 0 enable, 1 n_sel, 2 auto_recal, 3 restart, 5:4 mode_req |
| 0x1 | BAND | 3 override, 2:0 band |
| 0x2 | ICP | 5 override, 4:0 icp |
| 0x3 | MARGIN | 7:0 out-of-range margin in counts |
| 0x4 | STATUS | 7 lock, 6 lol_sticky, 5 cal_fail, 4 fallback, 3 start_fail, 2:0 state |
| 0x5, 0x6 | COUNT | bits 7:0 and 11:8 of the last window count, read only |
| 0x8 to 0xF | ICP_TABLE | 4:0 pump code of band (address - 8) |

## Plots

Each plot names its run in its title.

![Coupled-mode tuning at tt](plots/tuning_curves.png)

![Lock transient at tt](plots/lock_transient.png)

![Output phase noise by source at tt](plots/phase_noise.png)

The vco_core layout below (412.9 x 305.7 um, drawn by `layout/vco_core.tcl`) is that of the third resize. It passed
both DRC decks and LVS in the core's sign-off run (vco_core SIGNOFF PASS in the run of commit d0e9078), and the
oscillator figures on this page come from its extraction (capacitance only).

![vco_core layout](plots/layout.png)
