# Free-running drift of the transistor loop

With the pump three-stated, the whole transistor loop drifted by -313 ps at tt, -221 ps at ss_hot and -526 ps at
ff_cold over the ten judged reference cycles, against a 250 ps preset. The run was started from an inconsistent state.
The varactor wells, the coupled gate bias and the buffer gates were preset from an oscillator-alone run, while the tank,
the tail source, the tail gate and vvar were left to the operating point, which puts the tank common mode at 1.305 V
against 0.945 V when oscillating. The wells then settled through a 10 uA pull-up with a time constant near 60 ns, and
the oscillator was still 15 to 25 MHz fast when the judged cycles began.

Three changes remove the drift:

- vvar is driven by a replica follower and each well settles through 4.3 kohm, so the wells follow the tank common mode
  within about 15 ns.
- No net of the oscillator is preset. The loop starts from its own operating point with only the filter (vcp) at the
  lock voltage, and the judged cycles begin at 150 ns, when every slow node has settled. They now begin at 100 ns
  (note Run time of the loop bench).
- The tuning curve of the fit is moved to the frequency of one oscillator-alone run that stops at the end of the judged
  window, with the same 2 ps step and 4 ps largest step as the loop. When the pump-off drift still exceeds 5 ps, the
  lock voltage is moved by the measured frequency offset over the local tuning gain and the whole-loop run is
  repeated, at most twice.

The loop bench on the schematic after the vvar repair, 2026-12-22 (tt on a working tree at ec0786e, ss_hot at
abd6a59):

| Corner | Band | drift_ps | fit_offset_mhz | Calibrations | correction | step_error_pct |
|---|---|---|---|---|---|---|
| tt | 4 | 0.41 | -0.03 | 0 | 0.462 | 3.4 |
| ss_hot | 7 | 1.44 | -0.11 | 0 | 0.307 | 2.1 |
| ff_cold, pump-off runs only (working tree at fa879a5) | 3 | -0.59 | -0.43 | 1 | not run | not run |

At ff_cold the first pump-off run drifted by more than 5 ps, so the lock voltage was moved once.

## Null run

`make null-run` was run once on the schematic, working tree on 651e854 with the PFD of 799ccb0, 2026-12-22. The
reference was placed on the fb edges (preset error -0.16 ps) and the pump enabled as in the judged run.

| Figure | Value |
|---|---|
| drift_ps (pump off) | 2.98 |
| fit_offset_mhz | -0.23 |
| calibrations | 0 |
| final_error_ps (pump on, tenth cycle) | 7.34 |
| settle_error_ps | 14.6 |

The drift is 1.2% of the 250 ps preset, inside the 5% (12.5 ps) that the null run allows. The pump-on error grows to
7.3 ps because the loop pulls toward its static phase error, which the settling run also reaches (14.5 ps at its end).
`make null-run` exits non-zero by design, because the null run prints neither correction nor step_error_pct.

Before the vvar repair, a trial at tt with the same start (no oscillator preset) still showed the fb period moving by
1.2 ps over 30 cycles at 150 to 215 ns, because the wells had not settled.
