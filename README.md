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

Run: commit 4207fe1fbf, report written 2026-12-24 01:46 UTC, signoff 1.6c, verdict SIGNOFF OPEN.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Netlist | Verdict |
|---|---|---|---|---|---|---|---|---|
| coverage_low | at most 4.81 GHz | none | none | none | none | none | none | not measured, open: not measured at ss_cold: in the oscillator bench's coupled sweep, which starts in direct mode and switches to coupled, coupled mode does not oscillate in band 2 at vctrl 0.35 V and in band 0 at 0.35 and 0.60 V, so the bench leaves out every coupled tuning figure there; each of those points sustains when started there from direct mode, and dies in the sweep because at ss_cold the tail has about 47 mV of headroom and a dip in amplitude starves it (doc/notes/vco-coupled-slow-corners.md, with three sizing variants tried); met at the other four corners (4.29 to 4.63 GHz) |
| coverage_high | at least 5.03 GHz | none | none | none | none | none | none | not measured, open: not measured at ss_cold, where coupled mode dies in bands 0 and 2 at low vctrl in the oscillator bench's sweep; met at the other four corners (5.12 to 5.47 GHz) |
| band_overlap | at least 30 % | none | none | none | none | none | none | not measured, open: missed at ff_hot (23.6%, at least 30), where bank bits 1 and 2 weigh more than twice and four times bit 0, and not measured at ss_cold, where coupled mode dies in bands 0 and 2 at low vctrl; 38.8 to 51.6% at the other corners; two resizes recorded in the layout notes and the note on the second resize |
| bandwidth_low | at least 1.2 MHz | 1.332 MHz | 0.964 MHz | 1.553 MHz | 2.305 MHz | 0.8807 MHz | schematic | missed on the schematic, open: missed in the model at ss_hot (0.96 MHz) and ff_hot (0.88 MHz), met at tt (1.33), ff_cold (1.55) and ss_cold (2.30), with one trim table over the five block sets of the second resize (make trim of commit e221f48), because the local Kvco across the selection windows spreads from about 76 MHz/V at ff_hot to 442 MHz/V at ss_cold; model bench of commit 9578912 |
| bandwidth_high | at most 3 MHz | 2.808 MHz | 2.564 MHz | 2.894 MHz | 3.64 MHz | 1.772 MHz | schematic | missed on the schematic, open: missed in the model at ss_cold (3.64 MHz), where the local Kvco is largest, met at the other corners (1.77 to 2.89 MHz), with the same five-corner trim table; model bench of commit 9578912 |
| phase_margin | at least 55 deg | 68.55 deg | 67.83 deg | 67.9 deg | 66.68 deg | 69.63 deg | schematic | met on the schematic |
| reference_spur | at most -42 dBc | -70.19 dBc | -68.82 dBc | -74.35 dBc | -63.52 dBc | -84.49 dBc | schematic | met on the schematic |
| static_phase_error | at most 30 ps | 8.575 to 29.8 ps (10 samples) | 8.487 to 34.96 ps (10 samples) | 8.073 to 26.28 ps (10 samples) | 4.906 to 34.31 ps (10 samples) | 6.476 to 39.25 ps (10 samples) | schematic | missed on the schematic, open: missed with mismatch on the schematic at three of the five corners: worst sample 39.3 ps at ff_hot (sample 2), 35.0 ps at ss_hot and 34.3 ps at ss_cold, met at tt (29.8 ps) and ff_cold (26.3 ps), spe bench of commit 9578912; three attempts recorded in doc/notes/pump-spe-mismatch.md |
| vco_phase_noise | at most -100 dBc/Hz | -108.7 dBc/Hz | -106.4 dBc/Hz | -110.1 dBc/Hz | -96.95 dBc/Hz | -108 dBc/Hz | schematic | missed on the schematic, open: missed at ss_cold on the second resize (ISF estimate): -96.9 dBc/Hz against -100, where the vb group (-97.7 dBc/Hz) of the level-shift mirror sets it; met at tt (-108.7), ss_hot (-106.4), ff_cold (-110.1) and ff_hot (-108.0), isf bench of commit 9578912; five trials on the schematic and the tail change on the extracted core recorded in doc/notes/vco-phase-noise-attempts.md and doc/notes/vco-triode-extracted-tail.md |
| jitter | at most 1.5 ps | 0.6869 ps | 0.7655 ps | 0.6048 ps | 1.28 ps | 0.6508 ps | schematic | met on the schematic |
| jitter_stretch | at most 1.1 ps | 0.6869 ps | 0.7655 ps | 0.6048 ps | 1.28 ps | 0.6508 ps | schematic | missed on the schematic (stretch) |
| mode_switch_relock | at most 5 us | 2.765 us | 3.443 us | 11.9 us | 2.01 us | 3.731 us | schematic | missed on the schematic, open: missed at ff_cold in the model of the second resize: 11.9 us (at most 5), because band 3 cannot lock at 5.000 GHz in direct mode with the target 65.7 MHz above its vmid frequency; met at tt (2.76 us), ss_hot (3.44), ss_cold (2.01) and ff_hot (3.73), model bench of commit 9578912; three attempts on the mode capacitor recorded in doc/notes/vco-mode-step-lvt-switches.md |
| divider_margin | at least 1.05 | 1.95 | 1.35 | 1.95 | 1.05 | 1 | schematic | missed on the schematic, open: missed at ff_hot on the second resize: 1.00 (at least 1.05), because the prescaler miscounts (N 32 counts 31) at 5.334 GHz, 1.05 times that corner's band-7 top of 5.080 GHz, driven at the 0.600 V coupled swing of that corner; met at tt (1.95), ss_hot (1.35), ff_cold (1.95) and ss_cold (1.05); divider bench of commit 9578912 |
| direct_start_margin | at least 1.2 | 2.242 | 1.849 | 2.522 | 2.587 | 1.524 | schematic | met on the schematic |
| power | at most 36 mW | 27.75 mW |  |  |  |  | schematic | met on the schematic |
| lock_typical_settle | at most 30 ps | 10.48 ps |  |  |  |  | schematic | met on the schematic |
| lock_typical_ratio | exactly 32 | 32 |  |  |  |  | schematic | met on the schematic |
| lock_typical_correction | at least 0.1 | 0.5354 |  |  |  |  | schematic | met on the schematic |
| lock_settle | at most 30 ps | 10.48 ps | 14.19 ps | 1.551 ps | 10.56 ps | 2.814 ps | schematic | met on the schematic |
| lock_ratio | exactly 32 | 32 | 32 | 32 | 32 | 32 | schematic | met on the schematic |
| lock_correction | at least 0.1 | 0.5354 | 0.5198 | 0.4238 | 0.6822 | 0.3266 | schematic | met on the schematic |
| model_agreement | at most 20 % | 3.191 % | 2.714 % | 15.3 % | 7.633 % | 2.629 % | schematic | met on the schematic |
| logic_bench | at most 0 | 0 |  |  |  |  | configured | met |
| logic_cases | at least 8 | 18 |  |  |  |  | configured | met |
| logic_reset | at most 0 | 0 |  |  |  |  | configured | met |
| flow_setup_slack | at least 0 ns | none |  |  |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| flow_hold_slack | at least 0 ns | none |  |  |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| flow_violations | at most 0 | none |  |  |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| loop_started_in_lock | at least -12.5 ps, at most 12.5 ps | 1.008 ps | 1.575 ps | 0.09383 ps | 4.124 ps | -3.361 ps | schematic | met on the schematic |
| kvco_vmid_lowest_band | at least 150 MHz/V | 204.2 MHz/V |  |  |  |  | schematic | met on the schematic |
| kvco_vmid_highest_band | at most 250 MHz/V | 297.9 MHz/V |  |  |  |  | schematic | missed on the schematic, open: missed at tt on the second resize: 297.9 MHz/V at vmid in band 7 (at most 250), because the varactor was widened by half for the band overlap at the hot corners; the lowest band now meets its row (204.2 MHz/V) |
| coupled_mode_accepted | at least 1 | 1.34 | 0.0493 | 1.667 | 0 | 0.7536 | schematic | missed on the schematic, open: missed at ss_hot (0.05), ss_cold (0) and ff_hot (0.75): the coupled amplitude at ss_hot and ff_hot stays under the amp_sel 1 threshold, and at the cold slow corner the low bands lose coupled mode at low vctrl; a fixed tail cannot give both this and the ff_cold triode margin, as the note on the second resize shows; met at tt (1.34) and ff_cold (1.67) |
| coupled_pair_out_of_triode | at least 0 V | none | none | none | none | none | none | not measured, open: not measured at ss_cold, where coupled mode dies in bands 0 and 2 at low vctrl in the oscillator bench's sweep; met at the other four corners (0.069 V at ff_cold to 0.374 V at ff_hot) |
| mc_settle | at most 1 | 0.1942 | 0.2437 | 0.1412 | 0.2556 | 0.1861 | schematic | met on the schematic |
| counters_start | at most 2 | 2 | 1 | 2 | 2 | 2 | schematic | met on the schematic |
| pfd_min_pulse | at least 150 ps | 257.9 ps | 317.7 ps | 196.6 ps | 342.5 ps | 258.2 ps | schematic | met on the schematic |
| pump_match | at most 2 % | 0.2321 % | 0.2768 % | 0.239 % | 0.1895 % | 0.2759 % | schematic | met on the schematic |
| pump_enable | at most 5 % | 1.431 % | 2.757 % | 0.5296 % | 1.123 % | 2.695 % | schematic | met on the schematic |
| bias_startup | at most 3 % | 0.4254 % | 0.456 % | 0.4247 % | 0.4297 % | 0.4385 % | schematic | met on the schematic |
| direct_start_time | at most 820 ns | 207.9 ns | 212.7 ns | 205.7 ns | 205.2 ns | 214.2 ns | schematic | met on the schematic |

The run ended SIGNOFF OPEN: every failing row is in `signoff/pending`. Its figures equal those of the run of commit
9578912 that the datasheet, the plots and doc/isf.md quote; the two commits differ in documents, plot titles and
`signoff/pending` only. signoff calls the rows of the vco, divider, isf, model and loop benches "schematic" because
every cell but vco_core is its schematic netlist; in those benches the core is its extraction. The model rows come from
the trim table chosen over the block sets of the five corners of this core.

The vco_core configuration (`signoff/vco_core.toml`) ended SIGNOFF PASS in the same run: DRC in both decks, LVS, the
extraction, the layout fault and core_out_of_triode at the five corners of the extracted core.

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
| `make trim` | one trim table `data/trim_table.csv` and `rtl/pll_ctrl_trim.svh` chosen over the five block sets |
| `make spread` | the core's vmid spread against tt, local Kvco across each selection window and coupled-to-direct step, from the five block sets |
| `make crossings` | the bias and vco benches at the six crossings that the five corners leave out (`crossings/oscillator.toml`), outside CI |
| `make results` | the results table from the last `signoff run signoff/armswing.toml` |
| `make plots` | the PNG plots in `doc/plots/` from the last `signoff run signoff/armswing.toml` |
| `make layout` | the vco_core layout, `build/layout/vco_core.gds`, from `layout/vco_core.tcl` (Magic, about 2 s) |
| `make pex` | the extracted core `build/pex/vco_core.spice` that the benches simulate (Magic and `layout/merge.py`, about 5 s) |
| `make layout-plot` | `doc/plots/layout.png` from that GDS |

## Run times

The clean-clone run of `.ci/run` of commit 9578912, with an empty HOME, took 46 minutes on 8 cores on 2026-12-24
(00:14 to 01:00 UTC), with every bench at the five corners: within the 90-minute bound, and short of the 30-minute aim.
Nothing else ran on the machine. The bench times are wall-clock times from `build/signoff/armswing/spec/`, with the
benches sharing the cores, against the budget of each bench a corner. Each bench's `minutes` in
`signoff/armswing.toml` is three times its budget, because machines of one kind differ by two to three times.

| Bench | tt | ss_hot | ff_cold | ss_cold | ff_hot | Budget |
|---|---|---|---|---|---|---|
| loop | 19.2 min | 17.3 min | 20.4 min | 16.6 min | 18.0 min | 20 min |
| model | 15.7 min | 14.5 min | 16.2 min | 15.0 min | 14.2 min | 10 min |
| vco | 7.1 min | 7.0 min | 7.3 min | 7.3 min | 7.1 min | 10 min |
| divider | 6.1 min | 5.9 min | 7.6 min | 6.8 min | 7.6 min | 6 min |
| isf | 4.6 min | 4.4 min | 4.6 min | 4.7 min | 4.4 min | 5 min |
| spe, each of 10 mismatch samples | at most 0.5 min | | | | | 1 min |
| cp | 0.8 min | 0.7 min | 1.0 min | 0.9 min | 0.6 min | 1 min |
| bias | 0.1 min | 0.1 min | 0.1 min | 0.1 min | 0.1 min | 1 min |
| logic | 1.2 min, no corner | | | | | 5 min |

The loop bench at tt, which `make lock` runs, took 19.2 minutes within that run. The benches that exceed their
budgets are listed in `signoff/pending`.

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

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints before the sign-off. It holds
the rows missed with their best figures (among them the coupled-mode rows of the second resize of the core at the slow
and hot corners, the bandwidth window of the five-corner trim table, the relock at ff_cold and the static phase error),
the aims of the resize not met yet, the controller's flow, the two circuit faults, the crossings, the schematic still
to be drawn, and the benches over their time budgets.
