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

Run: commit d0e9078ad4, report written 2026-12-24 05:24 UTC, signoff 1.6c, verdict SIGNOFF OPEN.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Netlist | Verdict |
|---|---|---|---|---|---|---|---|---|
| coverage_low | at most 4.81 GHz | 4.501 GHz | 4.335 GHz | 4.657 GHz | 4.74 GHz | 4.308 GHz | schematic | met on the schematic |
| coverage_high | at least 5.03 GHz | 5.41 GHz | 5.266 GHz | 5.511 GHz | 5.668 GHz | 5.192 GHz | schematic | met on the schematic |
| band_overlap | at least 30 % | 47.72 % | 38.4 % | 51.45 % | 62.06 % | 24.4 % | schematic | missed on the schematic, open: missed at ff_hot on the third resize (24.4%, at least 30), where bank bits 1 and 2 weigh more than twice and four times bit 0; 38.4 to 62.1% at the other corners; three resizes recorded in the layout notes and the notes on the second and third resizes |
| bandwidth_low | at least 1.2 MHz | 1.36 MHz | 1.03 MHz | 1.536 MHz | 2.222 MHz | 0.9028 MHz | schematic | missed on the schematic, open: missed in the model at the hot corners with one trim table over the five block sets of the third resize (make trim, 0.94 to 3.96 MHz over every lock point of every corner), because the local Kvco across the selection windows spreads from about 110 MHz/V at ff_hot to 477 MHz/V at ss_cold (doc/model.md, Trim table) |
| bandwidth_high | at most 3 MHz | 2.947 MHz | 2.579 MHz | 2.968 MHz | 3.446 MHz | 1.868 MHz | schematic | missed on the schematic, open: missed in the model at ss_cold, where the local Kvco is largest, with the same five-corner trim table of the third resize (doc/model.md, Trim table) |
| phase_margin | at least 55 deg | 68.26 deg | 67.77 deg | 68 deg | 67.1 deg | 69.76 deg | schematic | met on the schematic |
| reference_spur | at most -42 dBc | -75.75 dBc | -72.34 dBc | -68.52 dBc | -63.13 dBc | -78.39 dBc | schematic | met on the schematic |
| static_phase_error | at most 30 ps | 8.575 to 29.8 ps (10 samples) | 8.487 to 34.96 ps (10 samples) | 8.073 to 26.28 ps (10 samples) | 4.906 to 34.31 ps (10 samples) | 6.476 to 39.25 ps (10 samples) | schematic | missed on the schematic, open: missed with mismatch on the schematic at three of the five corners: worst sample 39.3 ps at ff_hot (sample 2), 35.0 ps at ss_hot and 34.3 ps at ss_cold, met at tt (29.8 ps) and ff_cold (26.3 ps), spe bench of commit 9578912; three attempts recorded in doc/notes/pump-spe-mismatch.md |
| vco_phase_noise | at most -100 dBc/Hz | -106.4 dBc/Hz | -107.5 dBc/Hz | -110.2 dBc/Hz | -101.9 dBc/Hz | -106.2 dBc/Hz | schematic | met on the schematic |
| jitter | at most 1.5 ps | 0.6931 ps | 0.7609 ps | 0.6296 ps | 0.9335 ps | 0.7266 ps | schematic | met on the schematic |
| jitter_stretch | at most 1.1 ps | 0.6931 ps | 0.7609 ps | 0.6296 ps | 0.9335 ps | 0.7266 ps | schematic | met on the schematic (stretch) |
| mode_switch_relock | at most 5 us | 2.528 us | 3.347 us | 20 us | 1.869 us | 2.97 us | schematic | missed on the schematic, open: missed at ff_cold in the model of the third resize: the loop does not regain lock within 20 us from coupled mode at band 1, 54.4 MHz above its vmid frequency, and at band 3, 67.1 MHz above, because the direct-mode curve there lies 0.14 to 0.15 of a band span below the coupled one (note on the third resize); model bench of commit 6af5352 at ff_cold, 2026-12-24; three attempts on the mode capacitor recorded in doc/notes/vco-mode-step-lvt-switches.md |
| divider_margin | at least 1.05 | 1.95 | 1.65 | 1.95 | 1.05 | 1.95 | schematic | met on the schematic |
| direct_start_margin | at least 1.2 | 2.238 | 1.881 | 2.483 | 2.535 | 1.524 | schematic | met on the schematic |
| power | at most 36 mW | 27.85 mW |  |  |  |  | schematic | met on the schematic |
| lock_typical_settle | at most 30 ps | 3.542 ps |  |  |  |  | schematic | met on the schematic |
| lock_typical_ratio | exactly 32 | 32 |  |  |  |  | schematic | met on the schematic |
| lock_typical_correction | at least 0.1 | 0.4413 |  |  |  |  | schematic | met on the schematic |
| lock_settle | at most 30 ps | 3.542 ps | 7.098 ps | 9.514 ps | 7.166 ps | 1.255 ps | schematic | met on the schematic |
| lock_ratio | exactly 32 | 32 | 32 | 32 | 32 | 32 | schematic | met on the schematic |
| lock_correction | at least 0.1 | 0.4413 | 0.458 | 0.4933 | 0.6496 | 0.3985 | schematic | met on the schematic |
| model_agreement | at most 20 % | 2.4 % | 8.301 % | 7.649 % | 1.969 % | 2.2 % | schematic | met on the schematic |
| logic_bench | at most 0 | 0 |  |  |  |  | configured | met |
| logic_cases | at least 8 | 18 |  |  |  |  | configured | met |
| logic_reset | at most 0 | 0 |  |  |  |  | configured | met |
| flow_setup_slack | at least 0 ns | none |  |  |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| flow_hold_slack | at least 0 ns | none |  |  |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| flow_violations | at most 0 | none |  |  |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| loop_started_in_lock | at least -12.5 ps, at most 12.5 ps | -4.069 ps | 1.093 ps | -0.3672 ps | 1.833 ps | 0.8805 ps | schematic | met on the schematic |
| kvco_vmid_lowest_band | at least 150 MHz/V | 205.4 MHz/V |  |  |  |  | schematic | met on the schematic |
| kvco_vmid_highest_band | at most 250 MHz/V | 302.2 MHz/V |  |  |  |  | schematic | missed on the schematic, open: missed at tt on the third resize: 302.2 MHz/V at vmid in band 7 (at most 250), because the varactor was widened by half for the band overlap at the hot corners; the lowest band meets its row (205.4 MHz/V) |
| coupled_mode_accepted | at least 1 | 1.42 | 0.7348 | 1.699 | 1.491 | 0.8269 | schematic | missed on the schematic, open: missed at ss_hot (0.73) and ff_hot (0.83) on the third resize: the coupled amplitude at the hot corners stays under the amp_sel 1 threshold, and a fixed tail that gives it costs the triode margin at ff_cold (notes on the second and third resizes); met at tt (1.42), ff_cold (1.70) and ss_cold (1.49) |
| coupled_pair_out_of_triode | at least 0 V | 0.153 V | 0.2217 V | 0.06609 V | 0.1682 V | 0.3417 V | schematic | met on the schematic |
| mc_settle | at most 1 | 0.1961 | 0.2455 | 0.1425 | 0.2575 | 0.1895 | schematic | met on the schematic |
| counters_start | at most 2 | 2 | 2 | 2 | 1 | 2 | schematic | met on the schematic |
| pfd_min_pulse | at least 150 ps | 257.9 ps | 317.7 ps | 196.6 ps | 342.5 ps | 258.2 ps | schematic | met on the schematic |
| pump_match | at most 2 % | 0.2321 % | 0.2768 % | 0.239 % | 0.1895 % | 0.2759 % | schematic | met on the schematic |
| pump_enable | at most 5 % | 1.431 % | 2.757 % | 0.5296 % | 1.123 % | 2.695 % | schematic | met on the schematic |
| bias_startup | at most 3 % | 0.4254 % | 0.456 % | 0.4247 % | 0.4297 % | 0.4385 % | schematic | met on the schematic |
| direct_start_time | at most 820 ns | 207.9 ns | 212.5 ns | 205.8 ns | 205.3 ns | 214.1 ns | schematic | met on the schematic |

The run ended SIGNOFF OPEN: every failing row is in `signoff/pending`. The datasheet, the plots and doc/isf.md quote
this run. signoff calls the rows of the vco, divider, isf, model and loop benches "schematic" because every cell but
vco_core is its schematic netlist; in those benches the core is its extraction. The model rows come from the trim
table chosen over the block sets of the five corners of this core.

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

The clean-clone run of `.ci/run` of commit d0e9078, with an empty HOME, took 55 minutes on 8 cores on 2026-12-24
(04:30 to 05:25 UTC), with every bench at the five corners: within the 90-minute bound, and short of the 30-minute aim.
Nothing else ran on the machine. The bench times are wall-clock times from `build/signoff/armswing/spec/`, with the
benches sharing the cores, against the budget of each bench a corner. Each bench's `minutes` in
`signoff/armswing.toml` is three times its budget, because machines of one kind differ by two to three times.

| Bench | tt | ss_hot | ff_cold | ss_cold | ff_hot | Budget |
|---|---|---|---|---|---|---|
| loop | 18.4 min | 21.9 min | 26.0 min | 20.2 min | 21.4 min | 20 min |
| model | 16.9 min | 16.5 min | 17.7 min | 17.5 min | 15.8 min | 10 min |
| vco | 7.6 min | 7.3 min | 7.9 min | 7.4 min | 7.3 min | 10 min |
| divider | 7.1 min | 7.4 min | 8.3 min | 8.3 min | 7.5 min | 6 min |
| isf | 5.2 min | 4.9 min | 5.5 min | 5.1 min | 5.0 min | 5 min |
| spe, each of 10 mismatch samples | at most 0.8 min | | | | | 1 min |
| cp | 0.9 min | 0.8 min | 1.2 min | 1.4 min | 0.9 min | 1 min |
| bias | 0.2 min | 0.2 min | 0.2 min | 0.2 min | 0.2 min | 1 min |
| logic | 1.6 min, no corner | | | | | 5 min |

The loop bench at tt, which `make lock` runs, took 18.4 minutes within that run. The benches that exceed their
budgets are listed in `signoff/pending`.

The clean-clone run of commit 7d341a0 (2026-12-24, 10:33 to 11:47 UTC, empty HOME) took 74 minutes on 8 cores, so the
30-minute aim is missed. Its sign-offs ended SIGNOFF OPEN for armswing and SIGNOFF PASS for vco_core, and its last
step, the results table, stopped on a row description holding a bar, which commit 94c7bd7 rewords. The CI run that
landed commit 94c7bd7 passed in 68 minutes. In the run of commit 7d341a0 the benches took, at tt, ss_hot, ff_cold,
ss_cold and ff_hot: loop 26.1, 30.4, 30.1, 23.4 and 36.2 minutes, model 16.5, 16.1, 16.9, 15.7 and 15.1, vco 6.9 to
7.5, isf 4.1 to 4.6, divider 6.6 to 8.9, cp 1.1 to 1.5, preset 0.5 to 0.6 and bias 0.1.

On 2026-12-25 the machine ran two to three times slower. The vco bench of commit 7d341a0 took 14.4 minutes at tt with
one to three other runs beside it, against 6.9 to 7.5 minutes a corner with every core busy in that commit's
clean-clone run. The CI run of commit 9a8dce9 did not finish within its 7200 s, and three clean-clone runs here were
stopped without a verdict, with the vco sweeps and the model bench at or over their limits (note CI run past its time limit).
Since then the oscillator sweep reads the band ends settled in place of the band_ends bench, the isf bench leaves
direct mode to `make isf-direct`, a whole-loop run far from lock stops after its pump-off cycles, and the model bench
runs its pump sweep and the other bands' direct reads beside its longer runs. `signoff sim` on the tree of commit
5f850e3 with these changes (2026-12-25), with 2 to 10 other ngspice runs on the machine:

| Bench | Time | Limit |
|---|---|---|
| vco | 27.7 to 30.2 min a corner, the five corners side by side | 60 min |
| model | 18.9 min at tt, 42.0 processor-minutes | 30 min |
| loop | 33.2 min at tt | 60 min |
| isf, with direct mode (`make isf-direct`) | 8.8 to 12.4 min a corner, direct mode 3.5 to 5.9 of them | 15 min |

The clean-clone run of `.ci/run` of commit d39d785 (2026-12-25, 14:13 to 16:05 UTC, empty HOME, nothing else on the
machine) took 112 minutes and ended SIGNOFF FAIL for armswing on bench time-outs alone, and SIGNOFF PASS for vco_core.
The divider bench ran over its 18 minutes at four corners, and the cp bench and the spe run without mismatch over their
3 minutes at all five, while the five loop benches ran side by side with three ngspice processes each. Every other
bench finished within its time-out, and every row that was measured is met or listed in `signoff/pending`:

| Bench | tt | ss_hot | ff_cold | ss_cold | ff_hot | Time-out |
|---|---|---|---|---|---|---|
| vco | 37.4 min | 37.1 min | 38.4 min | 40.0 min | 37.0 min | 60 min |
| model | 27.1 min | 26.3 min | 29.2 min | 21.3 min | 19.8 min | 30 min |
| loop | 41.6 min | 40.3 min | 47.6 min | 40.9 min | 39.7 min | 60 min |
| isf | 4.9 min | 4.7 min | 6.5 min | 6.3 min | 6.4 min | 15 min |
| divider | 16.1 min | over 18 | over 18 | over 18 | over 18 | 18 min |
| cp, spe without mismatch | over 3 | over 3 | over 3 | over 3 | over 3 | 3 min |

The bench_times row of `signoff/pending` holds the time-outs and the 90-minute bound.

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
