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

Run: commit 138c78c006, report written 2026-12-23 07:34 UTC, signoff 1.6c, verdict SIGNOFF FAIL.

| Row | Limit | tt | ss_hot | ff_cold | Netlist | Verdict |
|---|---|---|---|---|---|---|
| coverage_low | at most 4.81 GHz | 4.713 GHz | 4.586 GHz | 4.78 GHz | schematic | met on the schematic |
| coverage_high | at least 5.03 GHz | 5.329 GHz | 5.184 GHz | 5.366 GHz | schematic | met on the schematic |
| band_overlap | at least 30 % | 54.59 % | 53.36 % | 56.15 % | schematic | met on the schematic |
| bandwidth_low | at least 1.2 MHz | 0.8744 MHz | 0.8292 MHz | 0.991 MHz | schematic | missed on the schematic, open: missed in the model: 0.78 MHz at ss_hot, 0.98 MHz at tt and 1.02 MHz at ff_cold, where the search can leave vctrl near the bottom of the range and the local Kvco falls to 60 to 80 MHz/V with the pump already at code 15; doc/notes/model-bandwidth-range-bottom.md |
| bandwidth_high | at most 3 MHz | 2.399 MHz | 2.429 MHz | 2.232 MHz | schematic | met on the schematic |
| phase_margin | at least 55 deg | 66.86 deg | 69.25 deg | 63.88 deg | schematic | met on the schematic |
| reference_spur | at most -42 dBc | -75.6 dBc | -73.46 dBc | -77.34 dBc | schematic | met on the schematic |
| static_phase_error | at most 30 ps | 8.575 to 29.8 ps (10 samples) | 8.487 to 34.96 ps (10 samples) | 8.073 to 26.28 ps (10 samples) | schematic | missed on the schematic, open: missed with mismatch on the schematic: worst sample 35.0 ps at ss_hot (sample 2), 29.8 ps at tt and 26.3 ps at ff_cold (met); three attempts recorded in doc/notes/pump-spe-mismatch.md |
| vco_phase_noise | at most -100 dBc/Hz | -102.2 dBc/Hz | -99.91 dBc/Hz | -103.1 dBc/Hz | schematic | missed on the schematic |
| jitter | at most 1.5 ps | 0.927 ps | 1.064 ps | 0.8476 ps | schematic | met on the schematic |
| jitter_stretch | at most 1.1 ps | 0.927 ps | 1.064 ps | 0.8476 ps | schematic | met on the schematic (stretch) |
| mode_switch_relock | at most 5 us | 2.131 us | 12.97 us | 1.613 us | schematic | missed on the schematic, open: missed at ss_hot on the extracted core: 12.97 us (at most 5) in a model run of commit e0dde02, met at tt (2.13 us) and ff_cold (1.61 us); with the 5.4 um mode capacitor direct mode falls 23 MHz below coupled mode at ss_hot and band 3 cannot reach a target 55 MHz above its vmid, and with 5.8 um tt and ss_hot could not reach a target 55 MHz below it; two attempts recorded in doc/notes/vco-mode-step-lvt-switches.md |
| divider_margin | at least 1.05 | 1.95 | 1.35 | 1.95 | schematic | met on the schematic |
| direct_start_margin | at least 1.2 | 1.732 | 1.444 | 1.898 | schematic | met on the schematic |
| power | at most 36 mW | 26.41 mW |  |  | schematic | met on the schematic |
| lock_typical_settle | at most 30 ps | 4.343 ps |  |  | schematic | met on the schematic |
| lock_typical_ratio | exactly 32 | 32 |  |  | schematic | met on the schematic |
| lock_typical_correction | at least 0.1 | 0.3195 |  |  | schematic | met on the schematic |
| lock_settle | at most 30 ps | 4.343 ps | 4.567 ps | 5.168 ps | schematic | met on the schematic |
| lock_ratio | exactly 32 | 32 | 32 | 32 | schematic | met on the schematic |
| lock_correction | at least 0.1 | 0.3195 | 0.2893 | 0.3749 | schematic | met on the schematic |
| model_agreement | at most 20 % | 1.665 % | 1.682 % | 1.57 % | schematic | met on the schematic |
| logic_bench | at most 0 | 0 |  |  | configured | met |
| logic_cases | at least 8 | 18 |  |  | configured | met |
| logic_reset | at most 0 | 0 |  |  | configured | met |
| flow_setup_slack | at least 0 ns | none |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| flow_hold_slack | at least 0 ns | none |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| flow_violations | at most 0 | none |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| loop_started_in_lock | at least -12.5 ps, at most 12.5 ps | -1.707 ps | -0.5969 ps | 4.8 ps | schematic | met on the schematic |
| kvco_vmid_lowest_band | at least 150 MHz/V | 163.5 MHz/V |  |  | schematic | met on the schematic |
| kvco_vmid_highest_band | at most 250 MHz/V | 204.9 MHz/V |  |  | schematic | met on the schematic |
| coupled_mode_accepted | at least 1 | 1.406 | 1.144 | 1.558 | schematic | met on the schematic |
| coupled_pair_out_of_triode | at least 0 V | 0.1172 V | 0.2273 V | 0.04105 V | schematic | met on the schematic |
| mc_settle | at most 1 | 0.1939 | 0.2433 | 0.1391 | schematic | met on the schematic |
| counters_start | at most 2 | 2 | 1 | 2 | schematic | met on the schematic |
| pfd_min_pulse | at least 150 ps | 257.9 ps | 317.7 ps | 196.6 ps | schematic | met on the schematic |
| pump_match | at most 2 % | 0.2321 % | 0.2768 % | 0.239 % | schematic | met on the schematic |
| pump_enable | at most 5 % | 1.431 % | 2.757 % | 0.5296 % | schematic | met on the schematic |
| bias_startup | at most 3 % | 0.4254 % | 0.456 % | 0.4247 % | schematic | met on the schematic |
| direct_start_time | at most 820 ns | 209.2 ns | 214.2 ns | 206.5 ns | schematic | met on the schematic |

The run ended SIGNOFF FAIL for one reason: vco_phase_noise missed at ss_hot (-99.91 dBc/Hz against -100) on the
extracted core while signoff/pending did not list it, because a scratch run of the core of commit a889e22, whose mode
capacitor was larger, had given -100.10 dBc/Hz. The row is listed again in the next commit, which changes only
documents and signoff/pending; that commit's own clean-clone run was not made here. Every other failing row was in
signoff/pending. signoff calls the rows of the vco, divider, isf, model and loop benches "schematic" because every cell
but vco_core is its schematic netlist; in those benches the core is its extraction. The model rows come from the trim
table regenerated on this core (every band takes pump code 15).

The vco_core configuration (`signoff/vco_core.toml`) ended SIGNOFF PASS in the same run: DRC in both decks, LVS, the
extraction, the layout fault and core_out_of_triode (0.100 V at tt, 0.161 V at ss_hot, 0.037 V at ff_cold on the
extracted core).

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
| `make -j5 blocks` | the block sets `data/blocks_<corner>.json` of the five corners from the model bench, side by side (about 45 minutes on a loaded machine) |
| `make trim` | one trim table `data/trim_table.csv` and `rtl/pll_ctrl_trim.svh` chosen over the five block sets |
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
