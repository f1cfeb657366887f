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
and the time of the report. Figures and verdicts are copied as signoff gave them. The verdict is SIGNOFF OPEN, because
every failing row is in `signoff/pending`, and only a last line of SIGNOFF PASS is signed off.

Where the figures come from:

- The vco, divider, spe, cp, bias and isf rows and the project's own rows are transistor-level simulations of the
  schematic netlists, with no layout extracted. vco_phase_noise is an ISF estimate from those simulations.
- The model rows (bandwidth, phase margin, reference spur, jitter, relock) are model figures, from the loop model with
  block parameters measured on the schematic at the same corner.
- lock_settle and lock_typical_settle come from the settling run, a mixed run with a behavioural oscillator and divider
  fitted at the corner around the transistor refbuf, PFD, pump, filter and bias. lock_ratio, lock_correction, power,
  loop_started_in_lock and model_agreement come from the whole loop on transistors.
- The logic rows come from pll_ctrl in Icarus around the time-stepped model with the typical block set.

Run: commit 08b0a27f9f, report written 2026-12-22 06:47 UTC, signoff 1.6c, verdict SIGNOFF OPEN.

| Row | Limit | tt | ss_hot | ff_cold | Netlist | Verdict |
|---|---|---|---|---|---|---|
| coverage_low | at most 4.81 GHz | 4.635 GHz | 4.473 GHz | 4.743 GHz | schematic | met on the schematic |
| coverage_high | at least 5.03 GHz | 5.317 GHz | 5.113 GHz | 5.413 GHz | schematic | met on the schematic |
| band_overlap | at least 30 % | 52.88 % | 43.92 % | 55.6 % | schematic | met on the schematic |
| bandwidth_low | at least 1.2 MHz | none | none | none | none | not measured, open: missed in the model at tt: 0.92 MHz at band 2, vctrl 0.50 V, where Kvco is 83 MHz/V and the pump is at code 15; doc/notes/model-bandwidth-range-bottom.md |
| bandwidth_high | at most 3 MHz | none | none | none | none | not measured, open: the model bench (phase-domain loop model with block parameters) is not built yet |
| phase_margin | at least 55 deg | none | none | none | none | not measured, open: the model bench (phase-domain loop model with block parameters) is not built yet |
| reference_spur | at most -42 dBc | none | none | none | none | not measured, open: the model bench (PFD and pump ripple with the measured VCO gain) is not built yet |
| static_phase_error | at most 30 ps | 8.575 to 29.8 ps (10 samples) | 8.487 to 34.96 ps (10 samples) | 8.073 to 26.28 ps (10 samples) | schematic | missed on the schematic, open: missed with mismatch on the schematic: worst sample 39.0 ps at ss_hot (sample 2, vctrl 0.35 V), 29.8 ps at tt and 27.0 ps at ff_cold (met); three attempts recorded in doc/notes/pump-spe-mismatch.md |
| vco_phase_noise | at most -100 dBc/Hz | -93.1 dBc/Hz | -89.97 dBc/Hz | -87.82 dBc/Hz | schematic | missed on the schematic, open: missed on the schematic (ISF estimate): -87.8 dBc/Hz at ff_cold, -93.1 at tt, -90.0 at ss_hot against -100; the tail devices' flicker noise through the pushing and the vb noise through the NMOS pair set it, see doc/notes/isf-tail-noise.md and doc/notes/isf-gate-bias-noise.md |
| jitter | at most 1.5 ps | none | none | none | none | not measured, open: missed in the model at tt: 2.80 ps, 2.77 ps of it from the oscillator's close-in noise; doc/notes/model-jitter-oscillator-noise.md |
| jitter_stretch | at most 1.1 ps | none | none | none | none | not measured (stretch) |
| mode_switch_relock | at most 5 us | none | none | none | none | not measured, open: missed in the model at tt: a 41.7 MHz mode step leaves direct mode short of the target with a +55 MHz residual in bands 2 and 5; doc/notes/model-relock-direct-reach.md |
| divider_margin | at least 1.05 | 1.95 | 1.65 | 1.95 | schematic | met on the schematic |
| direct_start_margin | at least 1.2 | 1.722 | 1.489 | 1.893 | schematic | met on the schematic |
| power | at most 36 mW | 26.34 mW |  |  | schematic | met on the schematic |
| lock_typical_settle | at most 30 ps | 14.59 ps |  |  | schematic | met on the schematic |
| lock_typical_ratio | exactly 32 | 32 |  |  | schematic | met on the schematic |
| lock_typical_correction | at least 0.1 | 0.3926 |  |  | schematic | met on the schematic |
| lock_settle | at most 30 ps | 14.59 ps | 4.792 ps | 6.317 ps | schematic | met on the schematic |
| lock_ratio | exactly 32 | 32 | 32 | 32 | schematic | met on the schematic |
| lock_correction | at least 0.1 | 0.3926 | 0.3073 | 0.4019 | schematic | met on the schematic |
| model_agreement | at most 20 % | 5.337 % | 2.148 % | 2.783 % | schematic | met on the schematic |
| logic_bench | at most 0 | 0 |  |  | configured | met |
| logic_cases | at least 8 | 18 |  |  | configured | met |
| logic_reset | at most 0 | 0 |  |  | configured | met |
| flow_setup_slack | at least 0 ns | none |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| flow_hold_slack | at least 0 ns | none |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| flow_violations | at most 0 | none |  |  | none | not measured, open: the OpenROAD flow of pll_ctrl is not built yet |
| loop_started_in_lock | at least -12.5 ps, at most 12.5 ps | 2.975 ps | 1.44 ps | -0.5942 ps | schematic | met on the schematic |
| kvco_vmid_lowest_band | at least 150 MHz/V | 162.2 MHz/V |  |  | schematic | met on the schematic |
| kvco_vmid_highest_band | at most 250 MHz/V | 215.4 MHz/V |  |  | schematic | met on the schematic |
| coupled_mode_accepted | at least 1 | 1.399 | 1.141 | 1.547 | schematic | met on the schematic |
| coupled_pair_out_of_triode | at least 0 V | 0.1145 V | 0.2183 V | 0.03482 V | schematic | met on the schematic |
| mc_settle | at most 1 | 0.1935 | 0.2412 | 0.1403 | schematic | met on the schematic |
| counters_start | at most 2 | 2 | 2 | 2 | schematic | met on the schematic |
| pfd_min_pulse | at least 150 ps | 257.9 ps | 317.7 ps | 196.6 ps | schematic | met on the schematic |
| pump_match | at most 2 % | 0.2321 % | 0.2768 % | 0.239 % | schematic | met on the schematic |
| pump_enable | at most 5 % | 1.431 % | 2.757 % | 0.5296 % | schematic | met on the schematic |
| bias_startup | at most 3 % | 0.4254 % | 0.456 % | 0.4247 % | schematic | met on the schematic |
| direct_start_time | at most 820 ns | 209.2 ns | 214.1 ns | 206.6 ns | schematic | met on the schematic |

In that run the model bench failed at ss_hot, because the gate-load operating point ran past its 10-minute limit, so
the model rows show no figure. The fix (doc/notes/vco-gate-load-operating-point.md) came after the run, in commit
8830292. The model bench at ss_hot on that commit (`signoff sim`, 2026-12-22) gave a bandwidth of 0.87 to 2.31 MHz, a
phase margin of 70.2 deg, a reference spur of -74.2 dBc, 2.95 ps of jitter and no relock within 20 us. The same run's
model bench gave, at tt and ff_cold:

| Figure | tt | ff_cold |
|---|---|---|
| bw_low_mhz | 0.956 | 0.987 |
| bw_high_mhz | 2.49 | 2.32 |
| pm_deg | 68.1 | 64.1 |
| ref_spur_dbc | -69.2 | -75.7 |
| jitter_ps | 2.66 | 3.97 |
| relock_us | no relock in 20 us | no relock in 20 us |

The vco_core configuration (`signoff/vco_core.toml`) ended SIGNOFF OPEN in the same run. Its one row, core_out_of_triode,
waits for the layout, and on the schematic it is 0.106 V at tt, 0.170 V at ss_hot and 0.038 V at ff_cold.

## Tools

The project needs, on the machine that runs it:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation |
| xschem | netlists of the leaf cells |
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

`make lock` installs the Python packages, netlists the cells and runs `signoff sim signoff/armswing.toml loop --corner
tt`. CI (`.ci/run`) checks that its tools are installed, installs what it uses, builds every netlist, runs `make test`,
prints `signoff/pending`, runs `signoff run` on each configuration in `signoff/` and prints the results table.

| Target | What it does |
|---|---|
| `make netlists` | xschem netlists of every leaf cell into `build/netlist/` |
| `make test` | pytest over `tests/` |
| `make lock` | the loop bench at tt |
| `make null-run` | the loop bench at tt with a zero preset, for the drift check; it exits 1, because a null run prints no correction |
| `make logic` | the controller's bench at tt |
| `make blocks` | the typical block set `data/blocks_tt.json` from the model bench at tt (about 40 minutes) |
| `make trim` | the trim table `data/trim_table.csv` and `rtl/pll_ctrl_trim.svh` from the typical block set |
| `make crossings` | the bias and vco benches at the crossings of `crossings/oscillator.toml`, outside CI |
| `make results` | the results table from the last `signoff run signoff/armswing.toml` |
| `make plots` | the PNG plots in `doc/plots/` from the last `signoff run signoff/armswing.toml` |

## Run times

The clean-clone run of `.ci/run` above, with an empty HOME, took 69 minutes on 8 cores on 2026-12-22 (05:38 to 06:47
UTC), and so missed both the 30-minute aim and the 60-minute bound. Oscillator trials in a separate work tree shared
the machine for all of it. signoff starts the benches in the order of the rows of the limits file, so the loop bench,
the longest, started 25 minutes in. The bench times of that run are wall-clock times from
`build/signoff/armswing/spec/`, with the benches sharing the cores, against the budget of each bench a corner:

| Bench | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| loop | 29.0 min | 28.1 min | 39.7 min | 20 min |
| model | 28.4 min | failed at 22.6 min | 29.5 min | 10 min |
| vco | 24.7 min | 23.7 min | 26.0 min | 10 min |
| isf | 8.0 min | 6.9 min | 6.8 min | 5 min |
| divider | 8.8 min | 8.3 min | 8.4 min | 6 min |
| spe, each of 10 mismatch samples | 34 to 55 s | 34 to 55 s | 34 to 55 s | 1 min |
| cp | 54 s | 47 s | 60 s | 1 min |
| bias | 10 s | 9 s | 7 s | 1 min |
| logic | 1.6 min, no corner | | | 5 min |
| the logic fault | 2.7 min | | | |

The ff_cold loop bench repeated its pump-off run once to recentre the lock voltage. The benches that exceed their
budgets are listed in `signoff/pending`.

## Layout

| Folder | Holds |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written levels above the leaves (`vco`, `pll`) and the coil model |
| `benches/` | ngspice decks, one for each measurement |
| `model/armswing/` | the measurements, the loop models, the ISF estimate and the bench commands |
| `rtl/` | the controller pll_ctrl in SystemVerilog and its generated trim table |
| `tb/` | the controller's cocotb bench and Icarus reset test |
| `data/` | the typical block set and the trim table, both generated |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | pytest tests, with `cases/` and `fixtures/` |

The leaf-cell schematics are the design source and are edited in xschem. refbuf, lf, cml_buf, peakdet, prescaler,
counters, pfd and cp are drawn by function with wires for local nets. vco_core and bias are still sheets of devices
joined by labels, and are listed in `signoff/pending`.

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints before the sign-off. It holds
the rows missed on the schematic and in the model with their best figures (static phase error, VCO phase noise, the
lowest bandwidth, jitter and relock), the controller's flow, the vco_core layout and its row, three of the four faults,
the oscillator crossings, the two schematics still to be drawn, and the benches over their time budgets.
