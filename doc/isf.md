# ISF phase-noise estimate

The oscillator's phase noise is estimated from its impulse sensitivity function (ISF) and the noise of its devices at
the bias points of one cycle. The method is the linear time-variant theory of "A General Theory of Phase Noise in
Electrical Oscillators" (Hajimiri and Lee), applied as in "Fully-Integrated LC VCOs at RF on Silicon" (section III.B).
ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate
from simulated phase sensitivities and .noise densities. The mathematics is in `model/armswing/isf.py` and the bench in
`model/armswing/benches/isf.py` with its deck `benches/isf.sp`.

## Circuit

The bench runs the transistor core on its own supply with the coil model, the output buffer into 100 fF, the prescaler
(mc low, so it divides by 4), the peak detector, the bias block and the loop filter driven at the pump node. The
operating point is the 5.000 GHz lock in coupled mode at the corner. The two adjacent bands whose frequencies at vmid
bracket 5.000 GHz are found by bisection over the band code, two bands a run, the nearer of them is taken, and vctrl
is interpolated from three points in that band. The bisection fails if a pair it reads does not rise with the code. The bench fails if
that vctrl lies outside 0.35 V to vdd - 0.35 V.

## Impulse sensitivity function

One transient without kicks gives the settled oscillation, its frequency f0, its differential peak A and the core's
supply power, all read from 5 to 14 ns. It runs for 15 ns plus 564 cycles of a 4.85 GHz carrier, 3% below the lock
frequency, which is as long as the kicks need. A second transient repeats it with 50 charge kicks into tank_p. Kick k
is placed on the unkicked run at phase k/50 of the cycle that begins 11k cycles after 15 ns, where the phase is
measured from the rising zero crossing of v(tank_p) - v(tank_n). Each kick is a triangular current pulse of 4 ps base
that carries 2% of q_max, and the signs alternate so that the tank common mode takes no net charge.


The advance of each kick is the change in the mean lead of the kicked crossings over the unkicked ones, from the clean
cycles before the kick to the clean cycles after it. The first 7 crossings after each kick are left out while the
amplitude recovers. The ISF sample is

```
Gamma(x_k) = 2 pi f0 dt_k q_max / dq_k,    q_max = 2 A / ((2 pi f0)^2 L)
```

where L is the coil's 1.0 nH. q_max is the charge swing of one tank node, whose capacitance is twice the differential
tank capacitance, so a sinusoidal tank kicked on one side has an ISF of unit peak and a mean square of 1/2. The Fourier
terms follow Gamma = c0/2 + sum cn cos(n x + theta_n), integrated over the uneven phases by the periodic trapezoid rule.
The estimate is independent of the choice of q_max, because q_max cancels between Gamma and the phase-noise sums.

| Setting | Value |
|---|---|
| kicks | 50, alternating in sign |
| kick charge | 2% of q_max, 4 ps triangle |
| spacing | 11 cycles, first 7 left out |
| time step | 4 ps (50 a cycle), trap |
| solver | KLU for the transients, sparse for .noise |
| unkicked settling | 15 ns |
| bias points | 6, evenly spaced over the last settled cycle before the first kick |

## Noise sources

At each bias point the tank nets and the tail node (xcore.psrc) are held by sources at the voltages of that moment of
the cycle, and the gate nets (xcore.gate_p, xcore.gate_n) and the level-shift node (xcore.vb) are held through
inductors. .noise then gives the short-circuit noise currents into tank_p and tank_n, and into the difference of the
two, which yields their correlation. The sweep runs from 1 kHz to 100 MHz at two points a decade for the offsets, and
at f0 for the carrier and its harmonics. The noise runs use the sparse solver, because KLU gives wrong .noise results.


| Group | Density | Path to the phase |
|---|---|---|
| tank | currents into tank_p and tank_n with every other net held | ISF |
| gate | the rise of those currents when the gate inductors are opened (10 kH) | ISF |
| vb | the further rise when the vb inductor is opened as well | ISF |
| tail | current into the held tail node, averaged over the cycle | pushing |

In direct mode the switches tie each gate to the opposite tank node, so the gates stay free and the tank group holds
the gate noise as well.

Letting vb free lowers the gate group's noise by a few per cent above about 10 MHz through the loading of the vb node.
Where the vb step is negative on a tank side, that drop is taken from the gate group, so the groups still add up to
the run with every net free. A freed run whose noise falls more than 5% below the run with the nets held fails the
bench, since it points to a fixture that lost a source.

Devices are grouped by the nets their noise enters, never by device name, so the groups survive extraction.

## Phase noise

For a group with the covariance S(x, f) of the currents into tank_p and tank_n, the ISF vector at phase x is
(Gamma(x), Gamma(x + pi)). The ISF of tank_n is that of tank_p half a cycle later, by the symmetry of the core, so only
tank_p is kicked. Noise near the carrier harmonics reaches the phase through the whole effective ISF, and noise at the
offset itself through its cycle average, which carries the flicker:

```
H    = mean_x[ G^T S(x, f0) G ] - C(f0)
C(f) = Gp^2 + Gn^2 + 2 rho Gp Gn,   Gp = mean_x[ Gamma(x) sqrt(Spp(x, f)) ],   Gn likewise
L(f) = (H + C(f)) / (2 q_max^2 (2 pi f)^2)
```

rho is the cycle-averaged correlation of the two currents. For a stationary white source this reduces to the closed
form Gamma_rms^2 i^2 / (2 q_max^2 (2 pi f)^2), and for a flicker source to c0^2 i^2(f) / (8 q_max^2 (2 pi f)^2). The
tail current noise is frequency noise through the pushing K (df/dI into the tail node, from two runs 100 uA apart):

```
L_tail(f) = K^2 S_tail(f) / (2 f^2)
```

The groups are added as powers. The tests check these sums against Leeson's formula for a resistor on each node and
for a resistor across the tank, check that a source which is 1/f below a corner and white above it gives 30 dB a
decade below the corner and 20 dB a decade above it through either path, and check the ISF of an ideal energy-
regulated LC tank in ngspice against the mean square of 1/2.


## Low offsets

Below about 300 kHz the estimate falls faster than 30 dB a decade (41 dB a decade from 10 to 100 kHz at tt in the run below), and the
tail term sets it. The tail node's density is the bias block's flicker noise seen through the tail gate filter, whose
pole lies near 4 kHz, so it falls about 26 dB a decade from 10 to 100 kHz instead of the 10 dB a decade of flicker.
Through the pushing this is close to 1/f^5 phase noise, which the type-II loop's 40 dB a decade of suppression below
its filter zero does not overcome, so the oscillator's term inside the loop rises toward 10 kHz. The ISF groups alone
fall 30 to 33 dB a decade there. The note "ISF estimate steeper than flicker at low offsets" gives the run and the
split by device.


## Figures

The sign-off runs the bench in coupled mode only, because no row of the specification reads direct mode.
`make isf-direct` adds direct mode at the same band and vctrl by setting ARMSWING_ISF_DIRECT=1, and runs the five
corners one after another into `build/isf_direct/CORNER`. The bench prints, under isf:

| Figure | Meaning |
|---|---|
| pn_1mhz_dbc | coupled-mode phase noise at 1 MHz (the specification's vco_phase_noise row) |
| pn_10khz_dbc, pn_100khz_dbc | coupled-mode phase noise at 10 and 100 kHz |
| pn_tank_dbc, pn_gate_dbc, pn_vb_dbc, pn_tail_dbc | the groups at 1 MHz |
| power_mw | core supply power over the settled window |
| pn_direct_1mhz_dbc, pn_direct_*_dbc, power_direct_mw, frequency_direct_ghz | direct mode, with ARMSWING_ISF_DIRECT=1 only |
| isf_rms, isf_c0 | rms value and c0 of the coupled-mode ISF |
| pushing_mhz_ma | df/dI into the tail node |
| lock_band, lock_vctrl_v, frequency_ghz, amplitude_v | operating point |

`phase_noise(band, vctrl, mode)` in the bench module returns the same estimate as arrays over offsets
(`offset_hz`, `l_dbc_hz`, `by_source`) for the loop model. The model bench reads it from 1 kHz to 100 MHz, the span of
the simulated densities, refuses any offset outside it, and keeps the curve as `oscillator_noise.csv` in its run
folder, where the phase-noise plot draws it.

Each run also leaves `isf_estimate.json` in its folder. It holds coupled mode over offset and by group, and direct mode
likewise where it was run, with the operating point, the commit and netlist it ran on, the time it finished and the
bench's own run time.

## Results

The table is generated from the corner folders of one isf bench run and must not be edited by hand. After a whole
sign-off run (`signoff run signoff/armswing.toml`, as CI runs it) it is regenerated with

```
PYTHONPATH=model python3 -m armswing.benches.isf table build/signoff/armswing/spec/isf --write doc/isf.md
```

and after `signoff sim signoff/armswing.toml isf --corner CORNER --out RUN` with `RUN/spec/isf` in place of the
folder. The direct-mode rows are printed only when the record of every corner holds direct mode. The generator
refuses a folder whose corners come from different commits or netlists, or a record that is garbled or names no
commit, and a garbled direct-mode part fails it as well.

<!-- isf results begin -->
Run: isf bench of commit d0e9078ad4, extracted core, finished 2026-12-24 04:51 UTC to 2026-12-24 04:53 UTC. Phase noise in dBc/Hz (ISF estimate), slopes in dB a decade, power of the core's own supply.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| band, vctrl (V) | 4, 0.986 | 6, 0.766 | 3, 0.893 | 2, 0.854 | 6, 0.917 |
| carrier (GHz) | 5.001 | 5.007 | 4.999 | 5.030 | 4.998 |
| differential peak (V) | 0.897 | 0.735 | 1.063 | 0.933 | 0.597 |
| rms ISF, c0 | 0.77, 0.45 | 0.76, 0.20 | 0.84, 0.65 | 0.76, 0.01 | 0.80, 0.53 |
| pushing (MHz/mA) | -58.5 | -1.7 | -60.3 | 44.4 | -59.1 |
| coupled mode at 10 kHz | -35.9 | -47.7 | -32.6 | -34.5 | -39.3 |
| coupled mode at 100 kHz | -77.3 | -81.4 | -77.4 | -71.1 | -80.1 |
| coupled mode at 1 MHz | -106.4 | -107.5 | -110.2 | -101.9 | -106.2 |
| slope, 10 to 100 kHz | 41.4 | 33.7 | 44.8 | 36.6 | 40.7 |
| slope, 1 to 10 MHz | 26.5 | 26.0 | 23.9 | 28.0 | 24.2 |
| tank group at 10 kHz, 1 MHz | -63.7, -113.2 | -66.2, -113.7 | -66.9, -113.7 | -60.3, -115.8 | -64.2, -109.2 |
| gate group at 10 kHz, 1 MHz | -75.4, -115.5 | -75.8, -115.8 | -82.9, -122.9 | -70.2, -110.2 | -77.0, -117.1 |
| vb group at 10 kHz, 1 MHz | -45.7, -108.6 | -47.8, -109.6 | -51.5, -115.3 | -38.8, -102.8 | -49.0, -110.6 |
| tail group at 10 kHz, 1 MHz | -36.4, -118.6 | -71.2, -150.2 | -32.6, -117.1 | -36.5, -121.1 | -39.9, -119.1 |
| coupled-mode power (mW) | 6.66 | 5.96 | 7.56 | 5.07 | 6.00 |
| direct mode at 1 MHz | -111.6 | -112.2 | -111.6 | -110.8 | -110.8 |
| direct-mode power (mW) | 6.66 | 6.27 | 7.43 | 5.42 | 6.27 |
| bench time (min) | 5.2 | 4.9 | 5.5 | 5.1 | 5.0 |
<!-- isf results end -->

## Run time

The bench's budget is 4 minutes a corner, and it is missed. The transients run on KLU and the noise runs on the sparse
solver. KLU cut the bench's ngspice CPU time at tt from 240 s to 220 s, with the decks of both versions run side by
side on 2026-12-24, and left every figure unchanged. The CI times of commit d0e9078 (4.9 to 5.5 minutes) scaled by
that 8% give 4.5 to 5.0 minutes a corner. The CPU time of the run at tt split as follows.

| Step | CPU time (s) |
|---|---|
| band bisection (2 runs of two 10 ns probes) and vctrl probe (2 probes) | 21 |
| coupled mode: unkicked and pushing runs, kicked run, noise | 43, 42, 12 |
| direct mode: unkicked and pushing runs, kicked run, noise | 48, 44, 9 |

Four transients of about 130 ns at a 4 ps step take 80% of the time. Their length is set by 50 kicks 11 cycles apart,
and their step by 50 steps a cycle. A spacing of 10 cycles would save about 9% of each, but it moves the figure at
1 MHz by 0.4 dB at tt. Taking the coupled-mode ISF for direct mode would save the direct kicked run, but it moves the
direct-mode figure at 1 MHz by 1.7 dB at tt. Neither was done. The note "isf bench time" gives the comparisons.

## Assumptions and limits

- Device noise follows the instantaneous large-signal bias of the held nets. Capacitive currents at the bias points are
  not included.
- Nets that are not held (varactor wells, bank nodes, the AC-coupled inputs of the loads) sit at their operating point.
- The carrier density at f0 stands for every harmonic.
- A kick of 1% of q_max reads the rms ISF 2% higher and c0 4% higher than the 2% kick at tt.
- The advance is the mean over the clean cycles after a kick. A slow drift that a kick starts through the common mode
  and the varactor wells is counted only over those cycles.
- The tail node is held in every noise run, so tail noise near twice the carrier is not in the estimate, and the tail's
  low-frequency noise reaches the phase only through the pushing.
- The pushing is read from 5 to 14 ns, while the tank common mode is still settling. At tt it reads -195.3 MHz/mA
  there and -201.5 MHz/mA from 120 to 155 ns, so the tail term is about 0.3 dB low.
- Six bias points give the figure at 1 MHz 0.16 dB lower than twelve in coupled mode and 0.14 dB lower in direct mode
  (tt, from the densities of one run), and four give it 1.0 dB higher in coupled mode.
- vco_core is the project's own extraction once its layout key is set, and every other cell is its schematic.
