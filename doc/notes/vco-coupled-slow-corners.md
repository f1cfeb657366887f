# Coupled mode at the slow corners in the oscillator bench

At ss_cold the core of the second resize holds coupled mode in every band once it runs with a large swing, but at its
coupled-mode equilibrium the pairs give only about 1.13 times the tank loss. A large swing pulls the tank common mode
down and gives the tail room, so the oscillation sustains. Any dip in amplitude raises the common mode, starves the
tail and cuts both pairs' gm, so the oscillation collapses and then takes about 50 ns to grow back. A bank capacitor
switching in and a vctrl step toward the slow end of a band are such dips, and the oscillator bench reads the points
after them 17 to 32 ns later, inside the collapse. ss_hot behaves the same way with a little more margin. Every dead
point sustains when it is started there by a direct start and a switch to coupled mode, as the controller does.

## Points lost in the bench

The bench's own sweep deck at ss_cold and ss_hot, read as the bench reads it. Only the points in trouble are listed.
All other coupled points read 0.67 to 0.92 V at ss_cold and 0.36 to 0.71 V at ss_hot.

| Corner | Point | Step before it | Amplitude | Change over the read |
|---|---|---|---|---|
| ss_cold | band 2, 0.35 V | band 6 to band 2 (bit 2 falls, bank in), 32 ns | 4.5 mV | -26% |
| ss_cold | band 2, 1.36 V | vctrl step up | 54 mV | +130% (growing back) |
| ss_cold | band 1, 0.35 V | band 3 to band 1 (bit 1 falls), 32 ns | 193 mV | +3% |
| ss_cold | band 0, 0.60 V | vctrl step down from 0.855 V, 17 ns | 498 mV | -12% |
| ss_cold | band 0, 0.35 V | vctrl step down from 0.60 V, 17 ns | 189 mV | -16% |
| ss_hot | band 2, 0.35 V | band 6 to band 2 (bank in), 32 ns | 28 mV | +55% (growing back) |
| ss_hot | band 0, 0.35 V | vctrl step down | 340 mV | -0.1% (settled, the least settled point) |

## Order or lack of gain

Each lost point was started by the bench's kick in direct mode at its own band and vctrl, switched to coupled mode 45
ns later and held there 300 ns (bench deck, bias block and real loads). Every one sustains.

| Corner | Point | Direct | 20 ns after switch | 100 ns | 200 ns | 300 ns | Frequency |
|---|---|---|---|---|---|---|---|
| ss_cold | band 2, 0.35 V | 1.090 V | 0.812 V | 0.646 V | 0.623 V | 0.622 V | 4.855 GHz |
| ss_cold | band 0, 0.35 V | 1.080 V | 0.811 V | 0.539 V | 0.531 V | 0.526 V | 4.701 GHz |
| ss_cold | band 0, 0.60 V | 1.101 V | 0.836 V | 0.632 V | 0.607 V | 0.607 V | 4.738 GHz |
| ss_hot | band 2, 0.35 V | 0.905 V | 0.640 V | 0.516 V | 0.439 V | 0.422 V | 4.451 GHz |
| ss_hot | band 0, 0.35 V | 0.874 V | 0.621 V | 0.468 V | 0.375 V | 0.355 V | 4.285 GHz |

The bench's own sequence shows the same. The full ss_cold sweep was rerun with band 0 at 0.35 V held 18 reads (306 ns)
longer. The amplitude falls to 135 mV at the first extra read, grows back to 663 mV 51 ns later, and then rings
between 448 and 609 mV with a period of about 120 ns, settling near 0.52 V. The ring most likely comes from the slow
loop of amplitude, tank common mode and gate bias, which is underdamped at ss_cold. The deaths in the bench are
therefore set by the order and the holds. The product starts coupled mode by a direct start and a switch at each band
it searches, but a bank change or a fast vctrl move in coupled mode at ss_cold would collapse it in the same way.

## Small-signal cause

The operating point is the coupled-mode equilibrium without oscillation (`op` of the bench deck, band 2, vctrl 0.35
V), and the net differential conductance is the real part of the tank's differential admittance at its resonance
(`ac`, a differential test current). A negative conductance starts the tank. The itail that the bias block delivers is
the same at all four corners (413 to 428 uA into the mirror, 2.1 mA asked of XMT).

| Figure | ss_cold | ss_hot | tt | ff_cold |
|---|---|---|---|---|
| NMOS gate (vb), V | 0.755 | 0.709 | 0.728 | 0.715 |
| NMOS vt, V | 0.783 | 0.651 | 0.719 | 0.751 |
| Gate minus vt, V | -0.028 | +0.058 | +0.009 | -0.036 |
| Tank common mode, V | 0.979 | 1.034 | 0.997 | 0.953 |
| psrc, V | 1.663 | 1.571 | 1.600 | 1.571 |
| PMOS vt (lvt), V | 0.584 | 0.245 | 0.336 | 0.362 |
| XMT drain-source, V (vdsat) | 0.047 (0.162) | 0.138 (0.276) | 0.199 (0.220) | 0.318 (0.188) |
| XMT current, mA | 0.603 | 1.219 | 1.512 | 1.794 |
| NMOS pair gm (one side), mS | 6.82 | 9.13 | 12.57 | 17.82 |
| PMOS pair gm (one side), mS | 3.97 | 4.25 | 5.68 | 7.15 |
| Resonance, GHz | 4.847 | 4.446 | 4.570 | 4.697 |
| Net differential conductance, mS | -0.55 | -0.91 | -2.97 | -5.45 |
| Pairs' negative conductance (estimate), mS | 4.63 | 5.64 | 7.64 | 10.31 |
| Tank loss (estimate), mS | 4.08 | 4.73 | 4.66 | 4.86 |
| of which coil, mS | 3.26 | 3.86 | 3.66 | 3.46 |
| Start margin, pairs over loss | 1.13 | 1.19 | 1.64 | 2.12 |

The pairs' negative conductance is (gm_p + k gm_n)/2 less half the two output conductances, with a coupling ratio k of
0.85 for XCC against the NMOS gate and its wiring. The loss is that less the measured net conductance. The coil term
is its series 3.05 ohm at the resonance, and the loads add about 0.26 mS (the measured load of the light harness). The
rest, 0.56 mS at ss_cold against 0.75 mS at tt, lies in the varactor, the bank, the gate bias resistors and the mode
switches. It carries the error of the k estimate.

The loss hardly moves over the corners. The gain does. At ss_cold the level shift (tank common mode less gate bias,
0.224 V at 10.4 uA), the NMOS gate-source voltage (0.755 V) and the PMOS source-gate voltage (0.683 V, with the lvt
threshold 0.25 V above tt) leave 47 mV of the 1.71 V supply for XMT. XMT sits deep in triode and passes 0.60 mA of the
2.1 mA asked, the NMOS pair runs 28 mV below its threshold, and both gms fall to about half of tt. With a large swing
the tank common mode falls to 0.82 to 0.90 V and XMT recovers, which is why a running oscillation holds. At ss_hot the
PMOS threshold is low, but XMT still passes 1.22 mA of 2.1 mA and the NMOS pair is weak at 125 C.

## What would fix it

Coupled mode at ss_cold needs room for XMT, so the stack must shrink. A wider NMOS pair needs less gate-source voltage
for its current, and it also widens the ff_cold triode margin, because its gate capacitance lowers the gate swing that
XCC passes. That margin then pays for a shorter XRSH, which lowers the tank common mode directly. XRSH alone cannot do
it. A smaller XCC does the same as the wider pair for the triode margin without adding tank capacitance.

The variants were tried on the project's extraction with the netlist edited by hand (instance multiplier of XMN1 and
XMN2, length of XRSH, side of XCC), so the wiring and plate capacitance of the changed devices are those of the
present layout. ss_cold and ss_hot are the bench's full sweep deck read as the bench reads it. ff_cold is the core
bench's deck and reads.

| Variant | ff_cold vgd_margin_v | ss_cold least coupled amplitude | ss_cold dead points | ss_hot least coupled amplitude | Band 7 top, ss_cold / ss_hot |
|---|---|---|---|---|---|
| present core | 0.022 V | 0 (4.5 mV) | 3 | 28 mV (growing back) | 5.630 / 5.204 GHz |
| XRSH L 10 | -0.029 V | not run | | not run | |
| XMN W 120 (nf 20) | 0.048 V | 0 (8.2 mV) | 2 | not run | 5.555 GHz / not run |
| XMN W 120, XRSH L 12 | 0.015 V | not run | | not run | |
| XMN W 144 (nf 24) | 0.076 V | 0 (13.4 mV) | 1 | 73 mV (growing back) | 5.492 / 5.081 GHz |
| XMN W 144, XRSH L 10 | 0.024 V | 0.725 V (band 0, 0.35 V) | 0 | 0.448 V (band 2, 0.35 V, +25% over the read) | 5.482 / 5.070 GHz |
| XCC 14 um, XRSH L 10 | 0.030 V | 0.179 V (band 2, 0.35 V, +77% over the read) | 0 | 77 mV (band 2, 0.35 V, growing back) | 5.647 / 5.211 GHz |
| XCC 14 um, XMN W 120, XRSH L 10 | 0.063 V | 0.308 V (band 2, 0.35 V, +77% over the read) | 0 | 104 mV (band 2, 0.35 V, growing back) | 5.586 / 5.157 GHz |

The ff_cold margins come from a corner header written here from the kit's ff, low-resistor and low-capacitor files at
-40 C and 1.89 V. It gives 0.022 V on the present core against 0.015 V in the sign-off's run (same amplitude, 0.948
V), so only the differences between rows count.

XMN W 144 with XRSH L 10 keeps coupled mode in every band at ss_cold in the bench's own order, at 1.46 times the
amp_sel 1 threshold of 0.495 V, with the ff_cold margin 2 mV above the present core. At ss_hot it lifts the least
settled point from 340 to 504 mV (band 0, 0.35 V), still under 0.561 V. The wider pair costs 2.6% of frequency at the
top of band 7 at both slow corners. On the figures of the second resize that would take f_high at ff_hot from 5.128
GHz to about 4.99 GHz, under the 5.080 GHz needed, so the fixed capacitors or the bank would have to give it back.

XCC 14 um with XRSH L 10 keeps the frequency (band 7 top +0.3%) and saves band 0 after the vctrl steps at ss_cold
(0.628 V at 0.35 V). Band 2 still collapses after bank bit 2 switches in and reads 0.179 V while growing back, 0.36 of
the amp_sel 1 threshold. At ss_hot it lifts the least settled point from 340 to 422 mV. With XMN W 120 added, band 2
reads 0.308 V while growing back (0.62 of the threshold), the ff_cold margin rises to 0.063 V and band 7 loses 0.8 to
0.9%. At ss_hot the least settled point is 435 mV.

Of these, only XMN W 144 with XRSH L 10 holds every point in the bench's own order at ss_cold. It is the candidate to
carry forward, together with a retune of the fixed capacitance for f_high at ff_hot, and it must then be checked at
ff_hot and tt and on a drawn layout. Band 2 after bank bit 2 switches in is the hardest point at both slow corners.
None of the variants brings ss_hot to its threshold.

## Runs

Commit d8137a2 (branch slow, which contains main's 885610a), 2026-12-23 and 2026-12-24, extracted core (`make pex`)
with the other blocks from their schematics, in scratch folders. The ss_cold and ss_hot headers and cell netlists are
those that `signoff sim signoff/armswing.toml vco` wrote. Those bench runs were stopped after their sweep, so the peak
detector thresholds were not remeasured, and the thresholds quoted are those of the note Second resize of the
oscillator core. The tt and ff_cold headers were written here from the kit's files, and the ff_cold check above shows
their offset. A bench sweep took 4 minutes and the extended one 5.6 minutes at a machine load of about 16. A direct
start with a 300 ns hold took about 2 minutes and a core bench 20 s.

Not run: ff_hot and tt for any variant, the coverage, overlap, Kvco, start and ISF figures of the variants, the peak
detector thresholds, the sign-off's own `signoff sim` on an edited netlist, a layout of any variant, and the crossings
at ss, 1.71 V, -40 C.

## Outcome

The candidate was drawn in the third resize of the core, with the fixed capacitor removed for f_high at ff_hot and
XCC at 16 um for the triode margin at ff_cold. In the oscillator bench's own order coupled mode then holds in every band
at ss_cold, accepted at 1.49 times the amp_sel 1 threshold (note Third resize of the oscillator core).
