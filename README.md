# armswing-synth

armswing-synth is an integer-N charge-pump PLL on SKY130 (sky130A) that generates the local oscillator of a wireless
transceiver's mixers. A 156.25 MHz reference is multiplied by N = 32 or 31 to 5.000 GHz or 4.84375 GHz. The oscillator
is a complementary cross-coupled LC VCO whose NMOS pair is capacitively coupled from the opposite tank node in normal
operation (coupled mode), with its gates biased below the drains, and directly coupled for start-up and as a fallback
(direct mode). MOS switches across the coupling capacitors select the mode.

```
 ref ─► refbuf ─► pfd ═up/dn═► cp ─► lf ─► vctrl ─► vco_core ══ coil ══► cml_buf ─► lo_p/lo_n (100 fF)
                   ▲                                                ║
                   └──── fb ◄── counters (P, S) ◄── prescaler 4/5 ◄═╝
 bias (beta multiplier, vmid, iref = vmid/Rref, vvar) ─► every block      peakdet ─► amp_ok
```

## Results

The table below is printed by `make results` (`python3 -m armswing.results`) from the report of one whole run of
`.ci/run` on a clean clone with an empty HOME, and CI prints it at the end of every run. Its first line names the commit
and the time of the report. Figures and verdicts are copied as signoff gave them. Only a last line of SIGNOFF PASS is
signed off.

Where the figures come from:

- The vco, divider, spe, cp, bias and isf rows and the project's own rows are transistor-level simulations. The
  oscillator core is the project's own extraction of the drawn vco_core (capacitance only) in every bench that uses it
  (vco, divider, isf, model and loop), and every other cell is its schematic netlist. vco_phase_noise is an ISF
  estimate from those simulations.
- The model rows (bandwidth, phase margin, reference spur, jitter, relock) are model figures, from the loop model with
  block parameters measured at the same corner on the same netlists.
- lock_settle and lock_typical_settle come from the settling run, a mixed run with a behavioural oscillator and divider
  fitted at the corner around the transistor refbuf, PFD, pump, filter and bias. lock_ratio, lock_correction, power,
  loop_started_in_lock and model_agreement come from the whole loop on transistors.
- The logic rows come from pll_ctrl in Icarus around the time-stepped model with the typical block set.

Run: commit 4cf28ab081, report written 2026-12-25 20:47 UTC, signoff 1.6c, verdict SIGNOFF OPEN.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Netlist | Verdict |
|---|---|---|---|---|---|---|---|---|
| coverage_low | at most 4.81 GHz | 4.498 GHz | 4.331 GHz | 4.654 GHz | 4.737 GHz | 4.303 GHz | schematic | met on the schematic |
| coverage_high | at least 5.03 GHz | 5.412 GHz | 5.27 GHz | 5.511 GHz | 5.669 GHz | 5.194 GHz | schematic | met on the schematic |
| band_overlap | at least 30 % | 50.75 % | 44.66 % | 53.52 % | 63.09 % | 33.37 % | schematic | met on the schematic |
| bandwidth_low | at least 1.2 MHz | 1.362 MHz | 0.9851 MHz | 1.535 MHz | 2.223 MHz | 0.8914 MHz | schematic | missed on the schematic, open: missed in the model at ss_hot (0.99 MHz) and ff_hot (0.89 MHz), met at tt (1.36), ff_cold (1.54) and ss_cold (2.22), with one trim table over the five block sets (the same codes 13 13 13 12 12 11 10 9 on the five-bit pump), because the local Kvco across the selection windows spreads from about 110 MHz/V at ff_hot to 477 MHz/V at ss_cold (doc/model.md, Trim table); model bench of the clean-clone CI run of commit d39d785, 2026-12-25 |
| bandwidth_high | at most 3 MHz | 2.949 MHz | 2.576 MHz | 2.975 MHz | 3.451 MHz | 1.874 MHz | schematic | missed on the schematic, open: missed in the model at ss_cold (3.45 MHz), where the local Kvco is largest, met at the other corners (1.87 to 2.98 MHz), with the same five-corner trim table; model bench of the clean-clone CI run of commit d39d785, 2026-12-25 |
| phase_margin | at least 55 deg | 68.25 deg | 67.79 deg | 68 deg | 67.09 deg | 69.58 deg | schematic | met on the schematic |
| reference_spur | at most -42 dBc | -74.04 dBc | -70.21 dBc | -65.46 dBc | -63.71 dBc | -75.77 dBc | schematic | met on the schematic |
| static_phase_error | at most 30 ps | 17.09 to 36.81 ps (10 samples) | 13.57 to 38.76 ps (10 samples) | 15.2 to 32.59 ps (10 samples) | 12.34 to 40.45 ps (10 samples) | 8.02 to 44.2 ps (10 samples) | schematic | missed on the schematic, open: missed with mismatch on the schematic at every corner once the fifth DAC leg and the follower boost are in: worst samples 36.8 ps at tt, 38.8 at ss_hot, 32.6 at ff_cold, 40.4 at ss_cold and 44.2 at ff_hot (spe bench of the clean-clone CI run of commit 7d341a0, 2026-12-24), against 26.3 to 39.3 ps before; the fifth leg moved the nominal error at the high end from -9.0 to -15.6 ps at tt, likely through its capacitance on nsrc against the -15 to -22 mV dummy offset, not separated, and the dummy offset at ff_hot's low end is 1.3 mV worse (10.8 against 9.5 mV); four attempts recorded in doc/notes/pump-spe-mismatch.md |
| vco_phase_noise | at most -100 dBc/Hz | -106.4 dBc/Hz | -107.5 dBc/Hz | -110.2 dBc/Hz | -101.9 dBc/Hz | -106.2 dBc/Hz | schematic | met on the schematic |
| jitter | at most 1.5 ps | 0.6898 ps | 0.758 ps | 0.6262 ps | 0.9302 ps | 0.723 ps | schematic | met on the schematic |
| jitter_stretch | at most 1.1 ps | 0.6898 ps | 0.758 ps | 0.6262 ps | 0.9302 ps | 0.723 ps | schematic | met on the schematic (stretch) |
| mode_switch_relock | at most 5 us | 2.349 us | 2.79 us | 20 us | 1.446 us | 2.81 us | schematic | missed on the schematic, open: missed at ff_cold, where the loop does not regain lock within the 20 us run from coupled mode in band 1, 54.4 MHz above its vmid frequency, because the direct curve tops out below the target; met at tt (2.35 us), ss_hot (2.79), ss_cold (1.45) and ff_hot (2.81), where the measured mode step and the curves' difference now part by 2.9 MHz at most against the 3 MHz at which the relock model stops, since the bands other than the lock band are read in a run of their own; model bench of the clean-clone CI run of commit d39d785, 2026-12-25; three attempts on the mode capacitor recorded in doc/notes/vco-mode-step-lvt-switches.md and the relock reach in doc/notes/model-relock-direct-reach.md |
| divider_margin | at least 1.05 | 1.95 | 1.65 | 1.95 | 1.05 | 1.95 | schematic | met on the schematic |
| direct_start_margin | at least 1.2 | 2.224 | 1.856 | 2.472 | 2.521 | 1.504 | schematic | met on the schematic |
| power | at most 36 mW | 28.04 mW |  |  |  |  | schematic | met on the schematic |
| lock_typical_settle | at most 30 ps | 3.427 ps |  |  |  |  | schematic | met on the schematic |
| lock_typical_ratio | exactly 32 | 32 |  |  |  |  | schematic | met on the schematic |
| lock_typical_correction | at least 0.1 | 0.3687 |  |  |  |  | schematic | met on the schematic |
| lock_settle | at most 30 ps | 3.427 ps | 7.998 ps | 12.83 ps | 10.25 ps | 2.394 ps | schematic | met on the schematic |
| lock_ratio | exactly 32 | 32 | 32 | 32 | 32 | 32 | schematic | met on the schematic |
| lock_correction | at least 0.1 | 0.3687 | 0.3562 | 0.4435 | 0.6304 | 0.3116 | schematic | met on the schematic |
| model_agreement | at most 20 % | 10.24 % | 7.967 % | 18.29 % | 10.54 % | 11.43 % | schematic | met on the schematic |
| logic_bench | at most 0 | 0 |  |  |  |  | configured | met |
| logic_cases | at least 8 | 20 |  |  |  |  | configured | met |
| logic_reset | at most 0 | 0 |  |  |  |  | configured | met |
| flow_setup_slack | at least 0 ns | none |  |  |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| flow_hold_slack | at least 0 ns | none |  |  |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| flow_violations | at most 0 | none |  |  |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| loop_started_in_lock | at least -12.5 ps, at most 12.5 ps | -3.811 ps | 1.031 ps | -0.3612 ps | 1.943 ps | 0.8406 ps | schematic | met on the schematic |
| kvco_vmid_lowest_band | at least 150 MHz/V | 207.2 MHz/V |  |  |  |  | schematic | met on the schematic |
| kvco_vmid_highest_band | at most 250 MHz/V | 305.3 MHz/V |  |  |  |  | schematic | missed on the schematic, open: missed at tt on the third resize: 305.3 MHz/V at vmid in band 7 (at most 250), because the varactor was widened by half for the band overlap at the hot corners; the lowest band meets its row (207.2 MHz/V) |
| band_overlap_settled | at least 30 % | 50.75 % | 44.66 % | 53.52 % | 63.09 % | 33.37 % | schematic | met on the schematic |
| coupled_mode_accepted | at least 1 | 1.446 | 0.9303 | 1.69 | 1.506 | 0.8651 | schematic | missed on the schematic, open: missed at ss_hot (0.93) and ff_hot (0.87) on the third resize: the coupled amplitude at the hot corners stays under the amp_sel 1 threshold, and a fixed tail or level shift that gives it costs the triode margin at ff_cold (notes on the second and third resizes); met at tt (1.45), ff_cold (1.69) and ss_cold (1.51) |
| coupled_pair_out_of_triode | at least 0 V | 0.1624 V | 0.2339 V | 0.07168 V | 0.1758 V | 0.3482 V | schematic | met on the schematic |
| mc_settle | at most 1 | 0.1961 | 0.2455 | 0.1425 | 0.2575 | 0.1895 | schematic | met on the schematic |
| counters_start | at most 2 | 2 | 2 | 2 | 1 | 2 | schematic | met on the schematic |
| pfd_min_pulse | at least 150 ps | 255.4 ps | 315.6 ps | 193.7 ps | 339.3 ps | 256.3 ps | schematic | met on the schematic |
| pump_match | at most 2 % | 0.8748 % | 1.046 % | 1.007 % | 0.8843 % | 0.5088 % | schematic | met on the schematic |
| pump_enable | at most 5 % | 1.23 % | 3.633 % | 0.3205 % | 1.402 % | 1.238 % | schematic | met on the schematic |
| bias_startup | at most 3 % | 0.4254 % | 0.456 % | 0.4247 % | 0.4297 % | 0.4385 % | schematic | met on the schematic |
| direct_start_time | at most 820 ns | 207.9 ns | 212.5 ns | 205.8 ns | 205.3 ns | 214.1 ns | schematic | met on the schematic |
| pfd_gain_near_zero | at least 0.9 | 0.726 | 0.7989 | 0.5968 | 0.7593 | 0.7932 | schematic | missed on the schematic, open: missed at vctrl 0.35 V at every corner: least incremental gain 0.73 at tt, 0.80 at ss_hot, 0.60 at ff_cold, 0.76 at ss_cold and 0.79 at ff_hot with the pump boost (spe bench of the clean-clone CI run of commit 7d341a0, 2026-12-24), against 1.00 to 1.06 at vmid and 0.95 to 1.02 at the top before the boost; the gain is low on both sides of zero and in the outer steps, a shortfall and not a dead zone, while the DC up and dn currents agree there; the cause is not found yet (note PFD and pump gain near zero skew), one attempt recorded |
| pump_pulse_charge | at most 3 % | 0.1575 % | 0.357 % | 0.2024 % | 1.941 % | 0.5613 % | schematic | met on the schematic |
| preset_vmid_hold | at most 2 % | 0.6061 % | 0.5445 % | 0.6761 % | 0.6592 % | 0.5414 % | schematic | met on the schematic |
| preset_vcp_settled | at most 10 mV | 0.5983 mV | 0.4542 mV | 0.6707 mV | 1.747 mV | 1.89 mV | schematic | met on the schematic |

The run ended SIGNOFF OPEN: every failing row is in `signoff/pending`. The datasheet's Performance table quotes this
run. The rest of the datasheet, the plots and the results block of doc/isf.md quote the earlier clean-clone run of
commit d0e9078 (2026-12-24), or the run they name. signoff calls the rows of the vco, divider, isf, model and loop
benches "schematic" because every cell but vco_core is its schematic netlist; in those benches the core is its
extraction. The model rows come from the trim table chosen over the block sets of the five corners of this core.

The vco_core configuration (`signoff/vco_core.toml`) ended SIGNOFF PASS in the same run: DRC in both decks, LVS, the
extraction, the layout fault and core_out_of_triode at the five corners of the extracted core.

The oscillator sweep reads every band end after a band change or a vctrl step alone, held until it has settled, so
band_overlap and the project's row band_overlap_settled judge the same reads (note on band ends read after a vctrl
step). The figures below are `signoff sim` runs of the vco bench at each corner on the tree of commit 5f850e3 with
this sweep (2026-12-25), transistor-level simulations of the extracted core with every other cell
from its schematic. The settled reads of the former band_ends bench (`signoff sim` on commits 973a22c and 10fd42e)
agree with every band end of the sweep within 1.8 MHz, and give the least overlap within 0.14 points.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| band_overlap, band_overlap_settled | at least 30 % | 50.75 % | 44.66 % | 53.52 % | 63.09 % | 33.37 % |
| coverage_low | at most 4.81 GHz | 4.498 GHz | 4.331 GHz | 4.654 GHz | 4.737 GHz | 4.303 GHz |
| coverage_high | at least 5.03 GHz | 5.412 GHz | 5.270 GHz | 5.511 GHz | 5.669 GHz | 5.194 GHz |
| coupled_mode_accepted | at least 1 | 1.446 | 0.930 | 1.690 | 1.506 | 0.865 |
| kvco_vmid_highest_band | at most 250 MHz/V | 305.3 MHz/V | | | | |

Coupled acceptance at the hot corners and the Kvco of band 7 at tt are still missed, as before, and the other
oscillator rows are met.

## Tools

The project needs, on the machine that runs it:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation |
| xschem | netlists of the leaf cells |
| Magic | the vco_core layout and its extraction |
| sky130A under `$PDK_ROOT` | device models and xschem symbols |
| iverilog | the controller's reset test and its cocotb bench |
| yosys | synthesis of the controller in the tests |
| Python 3.11 with numpy, scipy, control, matplotlib, pytest and cocotb | benches, measurements, models and the controller's bench (`requirements.txt`) |

## Set-up

On a fresh machine two commands do all the set-up. The first runs the main job, the whole loop at the typical corner,
and the second passes the tests:

```
make lock
make test
```

`make lock` installs the Python packages, netlists the cells, draws and extracts the vco_core layout and runs
`signoff sim signoff/armswing.toml loop --corner tt`. CI (`.ci/run`) checks that its tools are installed, installs
what it uses, builds every netlist and the extracted core, runs `make test`, prints `signoff/pending`, runs `signoff
run` on each configuration in `signoff/` and prints the results table.

| Target | What it does |
|---|---|
| `make netlists` | xschem netlists of every leaf cell into `build/netlist/` |
| `make test` | pytest over `tests/` |
| `make lock` | the loop bench at tt |
| `make null-run` | the loop bench at tt with a zero preset, for the drift check; it exits 1, because a null run prints no correction |
| `make logic` | the controller's bench at tt |
| `make -j5 blocks` | the block sets `data/blocks_<corner>.json` of the five corners from the model bench, side by side (about 36 minutes on a loaded machine) |
| `make isf-direct` | the isf bench in coupled and direct mode at the five corners, one after another, into `build/isf_direct/<corner>`, outside CI |
| `make trim` | one trim table `data/trim_table.csv` and `rtl/pll_ctrl_trim.svh` chosen over the five block sets |
| `make spread` | the core's vmid spread against tt, local Kvco across each selection window and coupled-to-direct step, from the five block sets |
| `make crossings` | the bias and vco benches at the six crossings that the five corners leave out (`crossings/oscillator.toml`), outside CI |
| `make results` | the results table from the last `signoff run signoff/armswing.toml` |
| `make plots` | the PNG plots in `doc/plots/` from the last `signoff run signoff/armswing.toml` |
| `make layout` | the vco_core layout, `build/layout/vco_core.gds`, from `layout/vco_core.tcl` (Magic, about 2 s) |
| `make pex` | the extracted core `build/pex/vco_core.spice` that the benches simulate (Magic and `layout/merge.py`, about 5 s) |
| `make layout-plot` | `doc/plots/layout.png` from that GDS |

## Run times

The clean-clone run of `.ci/run` of commit 4cf28ab, with an empty HOME and nothing else on the machine, took 53
minutes on 8 cores on 2026-12-25 (19:55 to 20:48 UTC): within the 90-minute bound, and short of the 30-minute aim. It
ended SIGNOFF OPEN for armswing and SIGNOFF PASS for vco_core. The bench times are wall-clock times from
`build/signoff/armswing/spec/`, with the benches sharing the cores. Each bench's `minutes` in `signoff/armswing.toml`
is three times its budget a corner, because machines of one kind differ by two to three times.

| Bench | tt | ss_hot | ff_cold | ss_cold | ff_hot | Time-out |
|---|---|---|---|---|---|---|
| vco | 21.0 min | 20.8 min | 21.3 min | 21.4 min | 20.7 min | 60 min |
| model | 11.1 min | 10.9 min | 12.1 min | 10.9 min | 7.3 min | 30 min |
| loop | 21.8 min | 20.8 min | 23.1 min | 21.0 min | 20.9 min | 60 min |
| isf | 2.6 min | 2.5 min | 2.7 min | 2.5 min | 2.5 min | 15 min |
| divider | 5.1 min | 4.8 min | 6.2 min | 6.0 min | 5.8 min | 18 min |
| spe, run without mismatch | 0.6 min | 0.5 min | 0.6 min | 0.6 min | 0.5 min | 3 min |
| spe, each of 10 mismatch samples | 0.3 to 0.9 min | | | | | 3 min |
| pfd_gain | 2.3 min | 2.0 min | 2.2 min | 2.3 min | 1.7 min | 5 min |
| cp | 1.0 min | 0.9 min | 1.4 min | 1.3 min | 1.0 min | 3 min |
| preset | 0.9 min | 1.1 min | 1.0 min | 1.0 min | 0.9 min | 3 min |
| bias | 0.2 min | 0.2 min | 0.2 min | 0.2 min | 0.2 min | 3 min |
| logic | 2.8 min, no corner | | | | | 15 min |

The vco and model benches start first, and the loop benches, whose first row follows theirs, start 25 to 28 minutes
in, so the loop bench sets the end of the run. At ss_cold the model bench made its mode switch and noise runs again,
because the block set puts the lock point 24 mV from the reads' (doc/model.md). The faults section took 2 minutes.

The same kind of machine ran slower earlier on 2026-12-25: the vco bench took 37 to 40 minutes a corner in the
clean-clone run of commit d39d785, against 21 here, and that run took 112 minutes. At that speed this run would take
about 95 minutes, which the bench_times row of `signoff/pending` records.

## Layout

| Folder | Holds |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written levels above the leaves (`vco`, `pll`) and the coil model |
| `benches/` | ngspice decks, one for each measurement |
| `model/armswing/` | the measurements, the loop models, the ISF estimate and the bench commands |
| `layout/` | the Magic scripts that draw and extract vco_core, the finger merge and the plot script |
| `rtl/` | the controller pll_ctrl in SystemVerilog and its generated trim table |
| `tb/` | the controller's cocotb bench and Icarus reset test |
| `data/` | the block sets of the five corners and the trim table, all generated |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | pytest tests, with `cases/` and `fixtures/` |

The leaf-cell schematics are the design source and are edited in xschem. refbuf, lf, cml_buf, peakdet, prescaler,
counters, pfd, cp and vco_core are drawn by function with wires for local nets. bias is still a sheet of devices
joined by labels, and is listed in `signoff/pending`.

vco_core is drawn in Magic by `layout/vco_core.tcl` from the kit's device generators (`make layout`) and signed off
as a drawn block by `signoff/vco_core.toml`: clean in Magic's full rules and in the kit's KLayout deck, matching the
schematic, with its layout fault caught by LVS. Every bench that uses the core simulates the project's own extraction
of it (`make pex`), Magic's capacitance-only netlist with parallel fingers merged (doc/notes/layout-extracted-tank.md).

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints before the sign-off. It
holds the rows missed with their best figures (coupled acceptance at the hot corners and the Kvco of band 7 on the
third resize of the core, the bandwidth window of the five-corner trim table, the relock after a mode switch, the
static phase error and the pump's gain near zero skew at the bottom of the vctrl range), the aims of the resize not met
yet, the controller's flow, the two circuit faults, the crossings, the schematic still to be drawn, and the benches
over their time budgets.
