Design review
=============

The plan was reviewed before design work by reading it against the specification, one reviewer for each kind of failure,
and a second reading later added the cases R1 to R5. No simulation was part of either reading. The first loop on
transistors was then read from its netlists, benches, measurement code and a clean-clone sign-off run, which gave the
cases L1 to L11, and the work plan after it gave P1 to P5. Figures in the rows of L1 to P5 are from the clean-clone
sign-off run of commit 08b0a27 (2026-12-22), on the schematic, unless the row names another source. The review of the
drawn core and the loop at corners gave thirteen more cases, listed here as R1 to R13 (drawn core). The loop repairs
closed R5, R6 and R10 and built the parts of R4, R7, R8 and R9, whose rows that are still missed stay open. The figures
of these rows are from the bench runs named in their notes and from the clean-clone run of commit 7d341a0
(2026-12-24), on the schematic with the extracted core. The table keeps each failing
case, its severity, the fix taken into the design and the test or run that covers it. A part that is not built yet is named
as such, and its case stays on the list of open items (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The varactor's C-V transition lay below the vctrl range with the n-well at vdd, so Kvco was near zero at vmid.
     - serious
     - Each varactor is coupled to the tank through a MIM, with source, drain and n-well biased from vvar, which is vmid
       plus the abs(Vgs) of a pfet_01v8 replica in the bias block.
     - vco bench, kvco_b0_mhz_v to kvco_b7_mhz_v at vmid (162 to 220 MHz/V at tt on the schematic, rows
       kvco_vmid_lowest_band and kvco_vmid_highest_band); the logic bench case target_just_above_band_vmid.
   * - D2
     - The first filter gave 43 degrees of phase margin at tt and 29 to 35 degrees at ss_hot.
     - serious
     - R1 10 kohm, C1 80 pF, C2 0.8 pF, R3 4 kohm, C3 0.3 pF, computed from the full network.
     - model.pm_deg at every corner (67.6 degrees at tt, model) and tests/test_loop_model.py, which gives about 43
       degrees for the first filter.
   * - D3
     - The asymptotic bandwidth was budgeted, and a beta-multiplier pump current spread the closed-loop bandwidth beyond
       the 1.2 to 3.0 MHz window.
     - serious
     - The closed-loop -3 dB bandwidth is budgeted, and the pump reference is vmid/Rref with Rref a string of the filter's
       R1 unit.
     - bias bench (iref_ua at each corner); model.bw_low_mhz and model.bw_high_mhz (model bench).
   * - D4
     - One amp_ok threshold left no direct-start margin in the weakest band.
     - serious
     - Two thresholds selected by amp_sel, derived from vmid, and pk_clr at each mode change. amp_sel 0 asserts at 55%
       of the 0.84 V nominal coupled amplitude. amp_sel 1 asserts at 65% rather than the planned 80%, because the
       weakest coupled band at ss_hot reaches only 77% of the tt nominal (R3).
     - vco.direct_start_margin in bands 0 and 7 (1.54 at ss_hot on the schematic); peakdet bench, assert_sel0_v and
       assert_sel1_v.
   * - D5
     - A ten-cycle correction from a 50 ps preset would measure start-up drift of the oscillator rather than the loop.
     - serious
     - The whole transistor loop is started near lock, the pump-off drift is measured over the same ten cycles, and the
       ten cycles run from a 250 ps preset.
     - loop bench (drift_ps, correction); tests/test_measure.py, the correction with a known drift added. The first loop
       drifted by up to -526 ps; after the repairs of L1 the drift is under 3 ps at every corner, and make null-run
       gave 2.98 ps at tt.
   * - D6
     - A locked mode switch needed more vctrl range than the search leaves at ss_hot.
     - serious
     - D1 removes the varactor shift on a mode switch, and the budget keeps residual plus mode step within half the
       working range.
     - model.relock_us with the target 55 MHz above and below the band's vmid frequency, both ways; missed at tt in the
       model, because the measured mode step is 41.7 MHz rather than the planned 16 MHz.
   * - D7
     - The count lock detector missed a loop pinned at a range end.
     - serious
     - Lock on the running sum of (count - 512) over abutting windows, MARGIN reset 4, cal_fail after 16 windows or a
       repeated band.
     - logic bench cases band_7_top_half_count_short, band_7_top_two_counts_short and frequency_drift_in_lock.
   * - D8
     - An NMOS- or PMOS-only replica amplifier could not follow vctrl over the working range.
     - serious
     - A rail-to-rail replica amplifier in the pump.
     - cp bench (cp_mismatch_pct from 0.35 V to vdd - 0.35 V, 0.49% worst on the schematic, row pump_match); spe bench
       at the range ends.
   * - D9
     - A 5.6 GHz prescaler missed the 1.05 divider margin at ff_cold.
     - serious
     - The prescaler divides up to 1.05 times the band-7 top of its corner.
     - divider bench, div_margin from the transistor VCO at its band-7 top (1.60 at ss_hot on the schematic).
   * - D10
     - One bench holding every block measurement would take CI over an hour.
     - serious
     - One bench for each measurement, sweeps inside one ngspice process, minutes set on the loop bench.
     - the bench times and the whole CI time recorded in the README.
   * - D11
     - A locked switch into coupled mode checked no amplitude, and a mode_req write during SEARCH mixed modes.
     - minor
     - Requalify amp_ok after a locked switch and latch the mode at the start of SEARCH.
     - logic bench cases locked_switch_to_short_coupled and mode_request_during_search.
   * - D12
     - Relock cannot be seen through the lock flag, since two windows take 6.55 us.
     - minor
     - Relock is judged as a phase error within 30 ps for 20 cycles in the model.
     - model.relock_us (missed at tt, model) and the logic bench case locked_mode_switch, in which lock stays asserted
       through both changes.
   * - D13
     - fb-domain flops with synchronous reset stay unknown while fb is silent.
     - minor
     - Asynchronous reset in the fb domain.
     - the Icarus reset test of the logic bench, 0 unknown output bits with fb held low.
   * - D14
     - The CML buffer needs about 4.5 mA for 0.5 V into 100 fF at 5.03 GHz.
     - minor
     - 4.5 mA in the budget.
     - vco.lo_swing_v (0.51 V differential peak at ss_hot on the schematic) and the power row (25.1 mW at tt).
   * - D15
     - The level-shift resistor reaches the NMOS gates one to one.
     - minor
     - vb is bypassed to vss.
     - vco_core schematic; the isf bench's vb group (-100.5 dBc/Hz at tt and -90.2 dBc/Hz at ss_hot, ISF estimate, so the
       bypass is not yet enough).
   * - R1
     - Bandwidth budgeted with Kvco at vmid, while the search may leave the loop locked up to 55 MHz from vmid where the
       local gain is lower.
     - serious
     - The model must compute bandwidth and phase margin with the local Kvco at every vctrl the search can leave.
     - model.bw_low_mhz, model.bw_high_mhz and model.pm_deg over every lock vctrl the search can leave (model bench).
   * - R2
     - A 4 mA tail would drive the coupled NMOS pair into triode, so the technique would not do what it claims.
     - serious
     - The case held for a 4 mA tail. The tail is 2.4 mA (24 times itail, with 0.6 mA more in the low bands), and dV is
       0.22 V, so the NMOS gate never rises a threshold above its drain in coupled mode.
     - vco.vgd_margin_v at each corner, a row of the project's own (coupled_pair_out_of_triode).
   * - R3
     - Nothing checked that amp_ok accepts coupled mode at every corner, although the tail current follows the beta
       multiplier.
     - serious
     - The case held: with amp_sel 1 at 80% the margin was 0.99 at ss_hot. The threshold is now 65% of the nominal, so a
       coupled mode at 60% of nominal is still rejected.
     - vco.coupled_amp_margin at each corner (1.15 at ss_hot, vco bench on the schematic).
   * - R4
     - A one-cycle pk_clr lets the detector hold the direct-mode swing and approve a coupled mode that failed.
     - serious
     - The detector is an envelope follower, not a long hold. pk_clr pulls amp_ok low within 8 ns, and after release the
       held peak settles within 10 ns and amp_ok within 21 ns. The controller must hold pk_clr through the 200 ns of gate
       bias settling after a mode change and read amp_ok no sooner than 100 ns after releasing it.
     - peakdet figures recorded in doc/notes/peakdet-read-window.md; pll_ctrl holds pk_clr 204.8 ns after each mode
       change and samples amp_ok at least 179 ns after release, checked in every logic bench case.
   * - R5
     - After a recovered loss of lock the running sum keeps lock low for good.
     - serious
     - Clear the running sum and window counter on entry to TRACK and at each loss of lock, and restart the sum while
       unlocked whenever it leaves plus or minus 1.
     - the logic bench case slip_and_recover.
   * - L1
     - With the pump three-stated, the whole transistor loop drifted by -313 ps at tt, -221 ps at ss_hot and -526 ps at
       ff_cold over the ten judged cycles, against a 250 ps preset, because the run started from an inconsistent state
       and vvar was pulled up by 10 uA into the varactor wells.
     - serious
     - vvar is driven by a 70 uA replica follower and each varactor well settles through 4.3 kohm (about 15 ns). The
       transistor run starts from its own operating point with only the filter preset, the judged cycles begin at 150
       ns, and the fit uses the same time step as the loop.
     - loop.drift_ps, 2.98, 1.44 and -0.59 ps at tt, ss_hot and ff_cold on the schematic; make
       null-run at tt gave 2.98 ps; row loop_started_in_lock.
   * - L2
     - The tuning gain fell to 14 and 13 MHz/V in the top quarter of vctrl at ff_cold, where the band search can leave
       the loop.
     - serious
     - Two varactor sections on vvar, an lvt upper section and a standard lower section whose C-V steps lie about 0.35
       V apart.
     - vco.kvco_least_mhz_v (72, 70 and 77 MHz/V at tt, ss_hot and ff_cold on the schematic, now in the bottom
       quarter); the model's bandwidth with the local Kvco at every lock vctrl (model.bw_low_mhz, missed at tt).
   * - L3
     - The counters were one Johnson counter, not TSPC program and swallow counters.
     - serious
     - A TSPC program counter with a registered terminal count, and a swallow counter that drives a registered mc.
     - divider.div_margin for N = 31 and 32 (1.65 at ss_hot on the schematic); rows mc_settle and counters_start.
   * - L4
     - The tail gate filter's pole near 20 MHz and a mirror gain of 24 put tail thermal noise near -98 dBc/Hz at 1 MHz.
     - serious
     - The tail gate is filtered at about 19 kHz with a settle switch at enable, and the mirror ratio is 6.
     - isf bench tail term (-94.2 dBc/Hz at tt, -88.1 dBc/Hz at ff_cold, now set by the tail devices' own flicker
       noise, so the phase-noise row stays missed); vco.start_ns (207 to 214 ns), row direct_start_time.
   * - L5
     - The coupling capacitors were about 5 times the NMOS gate and switch load rather than 12 times.
     - minor
     - Coupling capacitors of 16 um square (0.52 pF), about 11 times the load.
     - vco.coupled_amp_margin (1.14 at ss_hot) and vco.vgd_margin_v (0.035 V at ff_cold) on the schematic.
   * - L6
     - The PFD's minimum pulse was unmeasured at ff_cold and estimated under 150 ps.
     - minor
     - A two-inverter delay in the reset path.
     - spe.min_pulse_ps, 196.6 ps at ff_cold on the schematic; row pfd_min_pulse.
   * - L7
     - The benches were kinder than the chip: tuning read while settling, 5 fF on pout, fb through a refbuf copy, ideal
       control sources, direct start judged in two bands.
     - serious
     - Settled reads in one stepped transient, the real counters on pout and the pfd on fb, a counters-sized fb driver
       in the spe bench, control pins through 1 kohm with real edges, direct start in all eight bands.
     - vco, divider, spe and loop benches.
   * - L8
     - Measurements passed on bad data: unmatched or non-finite edges, missed ngspice error lines, unfilled deck keys,
       a 0/1 start-up flag.
     - serious
     - phase_errors raises on a reference edge without a feedback edge and on non-finite values; spice.run catches the
       missed error lines; spice.deck raises on an unfilled key; bias start-up is measured in percent.
     - tests/test_measure.py, tests/test_spice.py and tests/test_bias.py with recorded inputs in tests/cases; row
       bias_startup.
   * - L9
     - Figures named no run, and the settling run was called transistor-level.
     - minor
     - The README's results table is printed from signoff's report by armswing.results, naming the commit and the time
       of the report; plots carry their run in the title.
     - make results, make plots, tests/test_results.py.
   * - L10
     - numpy floor too low, tools not checked, two ngspice processes a bench, a silent vdd default.
     - minor
     - numpy 2.0 floor, .ci/run checks its tools, one ngspice process a bench, spice.vdd raises when unset.
     - .ci/run, tests/test_spice.py.
   * - L11
     - Benches read the pair's threshold by device name inside vco_core, which extraction renumbers.
     - serious once drawn
     - The threshold comes from a kit nfet_01v8 of the pair's size in the bench, biased at the measured net voltages;
       the isf bench groups sources by net.
     - vco bench (vt_pair_v), core bench (core.vgd_margin_v 0.038 V at ff_cold on the schematic), isf bench.
   * - P1
     - CI time grows past its budget with settled reads, the model, isf and longer loop benches.
     - serious
     - Per-bench budgets with minutes at about twice them.
     - the bench times recorded in the README; the vco and model benches exceed their budgets and are listed in
       signoff/pending.
   * - P2
     - Benches that name devices would fail once the core is drawn.
     - serious
     - As L11, and the internal nets the benches probe are to be labelled in the layout.
     - the layout of vco_core, not drawn yet.
   * - P3
     - A trim table computed at each corner would hide the bandwidth spread of one chip table.
     - serious
     - One committed table from tt (data/trim_table.csv), the controller's reset values generated from it, and the
       model bench applying it at every corner.
     - tests/test_trim.py (the header against the table); model.bw_low_mhz and model.bw_high_mhz.
   * - P4
     - A slow tail filter would leave the tail short in the 1.64 us direct-mode wait.
     - serious
     - A settle switch across the filter resistor while disabled and for about 350 ns after enable.
     - vco.start_ns at every corner, row direct_start_time, used by the logic bench's direct-start cases.
   * - P5
     - Crossings after the layout would reopen the drawn core.
     - serious
     - The vco and bias crossings run with the repairs, before the layout.
     - doc/crossings.md holds the bias bench at four crossings; the oscillator crossings are not run yet and are listed
       in signoff/pending.
   * - R1 (drawn core)
     - The PMOS pair (pfet_01v8_lvt W 360 L 0.35) was over half of a tank node, so its threshold moved the bands by up
       to 390 MHz and two allowed combinations of supply and temperature could not lock.
     - serious
     - Three resizes: the PMOS pair at W 140 L 0.35 with its well on psrc, the NMOS pair W 144 behind a 16 um coupling
       capacitor, a level shift of L 10, a varactor of three sections (lvt 15, std 6 and hvt 4 fingers), no fixed
       capacitor and a direct-mode boost slice. The pairs' gate area and junctions hold about a quarter of a tank node
       or less. Coupled mode now holds at ss_cold in the oscillator bench's own order. The spread at a fixed band and
       vctrl stays outside the ±4% aim, because MIM capacitors set the tank and spread by ±11% themselves, and the
       rows still missed stay open with their figures.
     - the notes "Second resize of the oscillator core" and "Third resize of the oscillator core" (capacitance budget,
       spread, local Kvco ratio, variants); the oscillator bench at the five corners (coverage, overlap, start and
       coupled-mode rows); the core bench (core_out_of_triode).
   * - R2 (drawn core)
     - The three sign-off corners paired slow with hot and fast with cold, which cancel in frequency, so the coverage rows
       passed while ss at 1.71 V and -40 C and ff at 1.71 V and 125 C could not lock.
     - serious
     - ss_cold (ss, 1.71 V, -40 C, passives low) and ff_hot (ff, 1.71 V, 125 C, passives high) are locked corners of
       both limits files, and every row runs at the five corners.
     - every row of the sign-off at the five corners; the crossings that the five leave out in doc/crossings.md.
   * - R3 (drawn core)
     - The 55 MHz search residual placed lock points that the search never leaves, and left out the real ones.
     - serious
     - The selection window of each band (half the step to each neighbour's vmid frequency plus one count, MARGIN plus
       one counts past the end bands, centred at the bias vmid), from one routine that the trim and the model bench
       share.
     - loop_model.band_windows and tests/test_loop_model.py; model.bw_low_mhz, model.bw_high_mhz and model.pm_deg over
       every window point at N = 31 and 32.
   * - R4 (drawn core)
     - The trim table put every band at code 15 and the trim exited without a word.
     - serious
     - One table is chosen over the block sets of the five corners. The DAC has a fifth bit at the same 10 uA step
       (codes 0 to 31, 320 uA), and the trim refuses a table with code 0 or the top code, naming the band, corner and
       limit it could not meet. icp, the ICP register and the table (one register a band) are five bits wide.
     - tests/test_trim.py; make blocks and make trim; pump_match over the table's codes, code 0 and code 31.
   * - R5 (drawn core)
     - preset ties vcp to vmid through the pump's pass gate, so vmid carries C1 and falls toward 0.26 V at a cold
       preset, which lowers iref, ipk and the amp_sel 1 threshold at the sequencer's amplitude reads.
     - serious
     - A unity-gain buffer of vmid inside cp drives vcp through a W 48 pass gate, so vmid drives only a gate. It stays
       biased and senses its own output while preset is low, because a buffer gated by preset started too slowly at
       ss_cold. Before the fix vmid fell by 50 to 61% at a cold preset; after it, vmid moves by 0.68% at most and vcp
       is within 1.9 mV of vmid at the search's first count at the five corners.
     - the preset bench (rows preset_vmid_hold and preset_vcp_settled); the notes "vmid pulled by C1 during preset" and
       "Gated vmid buffer too slow to start"; the time-stepped model presets through the measured path resistance.
   * - R6 (drawn core)
     - The dummy-node follower sources or sinks about 60 to 120 uA against the full pump current while one switch
       conducts alone, and pulls nsrc and psrc off vcp during acquisition and relock.
     - serious
     - A boost of ten units a mirror on the dummy follower conducts only while up or dn conducts alone, rated for code
       25, with the 60 uA tails kept. Without it one-sided up pulses at code 25 came out 17.8% short at tt. The static
       phase error rose by 4 to 8 ps at every corner with the fifth DAC leg, and the dummy offset at ff_hot's low end
       is 1.3 mV worse; both stay open in the pump mismatch note.
     - the cp bench's one-sided pulse run (row pump_pulse_charge); the spe bench at five corners.
   * - R7 (drawn core)
     - The spe bench takes the PFD and pump gain from 0 and 400 ps of skew only, so a dead zone near the lock skew
       would pass.
     - serious
     - The spe bench sweeps fb skew by 5, 10, 20 and 50 ps either way at the range ends and vmid at the lock band's
       trimmed code, and prints the least incremental gain over the DC pump current. The gain at vctrl 0.35 V is low
       on both sides of zero (0.58 to 0.81 before the pump boost), a shortfall rather than a dead zone, and stays open.
     - row pfd_gain_near_zero; the note "PFD and pump gain near zero skew".
   * - R8 (drawn core)
     - The phase-step comparison was a share of the whole step, so a model with 0.4 or 1.7 times the loop gain scored
       under 20%.
     - serious
     - loop.step_error_pct is the model's difference from the transistor loop as a share of that loop's own correction
       over the judged cycles, net of the pump-off drift. The loop runs at the lock band's trimmed code, at a second
       lock point at the window's lowest local Kvco as well, and both the time-stepped model and the linear model
       (with its PFD sampled at the reference edges) are judged; the row takes the worst.
     - tests/test_loop.py (models with 0.4 and 1.7 times the gain fail, a loop with no gain fails); row model_agreement.
   * - R9 (drawn core)
     - The relock model interpolates the direct-mode tuning from three points and misplaces the switch trajectory by
       up to about 9 MHz.
     - serious
     - The direct curves are read on the coupled grid, the stepped model keeps the frequency continuous at a switch,
       and the block set and the model bench stop the relock figure when the measured step and the curves'
       difference part by more than 3 MHz. The model bench's own reads part by about 5 MHz at ss_hot and ff_hot, so
       relock_us is not measured there; ff_cold still does not relock, because its direct curve ends below the target.
     - row mode_switch_relock, open in signoff/pending; the note on relock direct reach.
   * - R10 (drawn core)
     - recal_same is never cleared while lock holds, so a slip hours later with auto_recal on ends in S_FAIL.
     - serious
     - recal_same clears after 256 windows of held lock (about 0.84 ms), so a band that slips again within that time
       still ends in cal_fail, as D7 requires.
     - the logic bench's cases two_slips_far_apart and slips_again_within_256_windows; the logic fault is still
       caught; the Icarus reset test reads no unknowns.
   * - R11 (drawn core)
     - The oscillator's term inside the loop rose toward low offsets, where a 1/f^3 oscillator behind a type-II loop falls.
     - serious
     - Neither the estimate nor the shaping was wrong. The tail current carries the bias block's flicker noise through
       the tail gate filter, whose pole lies near 4 kHz, so the free-running estimate falls about 46 dB a decade from
       10 to 100 kHz (near 1/f^5), faster than the loop's 40 dB a decade of suppression. The model reads the estimate
       only from 1 kHz to 100 MHz. A lower bias flicker or a different tail filter is a circuit change still open.
     - tests/test_isf.py (a source with a flicker corner gives 30 dB a decade below it and 20 above, through the ISF and
       through the pushing) and tests/test_loop_model.py (shaping of 1/f^2, 1/f^3 and steeper oscillators);
       doc/isf.md and the note "ISF estimate steeper than flicker at low offsets".
   * - R12 (drawn core)
     - Magic's sky130A extraction counts the metal4-over-metal3 overlap above each MIM plate on top of the MIM model.
     - minor
     - On the second resize Magic's plate terms come to about 201 fF a tank node, of which about 55 fF lies directly
       across the tank, so the extraction reads about 1.1% slow. The 1% coverage margin is kept on the extraction as it
       is.
     - the capacitance budget of one tank node in the note "Second resize of the oscillator core".
   * - R13 (drawn core)
     - The ISF document showed results of an old commit, and the tuning plot of the extracted core was titled schematic.
     - minor
     - The results block of doc/isf.md is generated from a named run by the isf bench's table command, and the plots
       carry the netlist and run in their titles.
     - doc/isf.md, make plots.
   * - R14
     - Band ends read 17 ns after a full-range vctrl step gave 24.4% overlap at ff_hot, against the core's 33%.
     - serious
     - The sweep reads every band end after a band change or a vctrl step alone, held until settled.
     - vco bench, rows band_overlap and band_overlap_settled.
   * - R15
     - The README's Results section kept an earlier run's table under the named run's, contradicting it on binding rows.
     - minor
     - The section holds one table, from the run it names.
     - README, Results.
