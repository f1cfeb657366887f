# pll_ctrl

pll_ctrl is the controller of the loop, written in synthesisable SystemVerilog (`rtl/pll_ctrl.sv`) for sky130hd. It
runs on clk, the reference divided by 2 (78.125 MHz, 12.8 ns). It starts the bias and the oscillator, checks the tank
amplitude in direct and then coupled mode, searches the band, sets the pump current from the trim table, and reports
lock from a frequency count of fb.

Every output except state[2:0], which is decoded from the state register, is a flip-flop output, so no decode glitch
reaches the analog blocks. rst_n is asserted asynchronously and released through a two-flop synchroniser in each
clock domain. Register writes are accepted from the third clk edge after rst_n rises. amp_ok passes through a
two-flop synchroniser.

fb clocks a free-running 12-bit counter whose Gray-coded value is registered in the fb domain and crosses into clk
through two flops a bit. Because one bit changes per fb edge, every sample reads either the old or the new count. The
count of a window is the difference of two samples 256 clk cycles apart, so successive windows abut and no edge is
lost or counted twice between them. At the target frequency a window holds 512 edges for both settings, and one count
is 0.2% (9.8 MHz at the oscillator). The fb domain uses asynchronous reset only, because fb is silent until the
oscillator runs. Its reset is released by the second fb edge, and until then the count reads 0.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | ref/2 from the counters |
| rst_n | in | asynchronous reset, active low |
| fb | in | divider output, up to 200 MHz |
| amp_ok | in | peak detector output |
| addr[3:0], wdata[7:0], we | in | register write, sampled at the clk rising edge |
| rdata[7:0] | out | register read, valid one clk cycle after addr |
| band[2:0] | out | VCO band, 0 the lowest frequency |
| mode | out | 1 coupled, 0 direct |
| icp[4:0] | out | pump current code, 0 to 31 |
| n_sel | out | 1 for N = 32, 0 for N = 31 |
| cp_en | out | 1 enables the pump |
| preset | out | 1 ties the pump output to vmid |
| vco_en | out | 1 runs the VCO tail |
| bias_en | out | 1 runs the bias block |
| amp_sel | out | amp_ok threshold, equal to mode |
| pk_clr | out | 1 clears the peak detector |
| lock, lol_sticky, cal_fail, fallback, start_fail, state[2:0] | out | status, as in the STATUS register |

## Sequence

After reset the controller waits in IDLE with the bias off, the pump three-stated and vctrl preset to vmid. Setting
enable starts the sequence below. Clearing enable, or writing restart, returns it to IDLE from any state, and the status
flags are cleared when it leaves IDLE again.

| state | Name | Outputs | Exit |
|---|---|---|---|
| 0 | IDLE | everything off, preset, pk_clr, band 3 | enable to BIAS |
| 1 | BIAS | bias_en, 64 cycles | DIRECT |
| 2 | DIRECT | vco_en, mode 0, band 3, preset, pk_clr for the first 16 cycles, amp_ok read at cycle 128 | amp_ok to COUPLED (to SEARCH if mode_req is direct), else FAIL with start_fail |
| 3 | COUPLED | mode 1, pk_clr for 16 cycles, amp_ok read at cycle 128 | amp_ok to SEARCH, else fallback |
| 3 | fallback | mode 0, fallback set, pk_clr for 16 cycles, amp_ok read at cycle 32 | amp_ok to SEARCH, else FAIL with start_fail |
| 4 | SEARCH | preset, pump off, one window in each band 0 to 7 | TRIM, or FAIL with cal_fail |
| 5 | TRIM | icp from the table, sum and window counts cleared | TRACK |
| 6 | TRACK | preset released, pump on, windows counted | FAIL with cal_fail, or SEARCH after a loss of lock with auto_recal |
| 7 | FAIL | pump off, preset, vco_en cleared after start_fail | restart or enable |

pk_clr is raised with every mode change and held for 16 cycles (204.8 ns), which covers the 200 ns of gate-bias
settling. amp_ok is sampled at least 14 cycles (179 ns) after pk_clr falls, counting the synchroniser, because the
detector needs 100 ns to recover after release. The DIRECT wait of 1.64 us holds the slowest oscillator start allowed
(820 ns from vco_en to amp_ok).

## Band search

The mode is latched on entry to SEARCH, and a mode_req write during the search waits until TRACK. Each band is given
16 cycles to settle and is then counted over one window with vctrl preset to vmid. The band whose count lies nearest
512 is chosen, the lower band on a tie. cal_fail is raised when 512 lies above the count of band 7 by more than MARGIN,
or below the count of band 0 by more than MARGIN. With BAND override set, the search is skipped and the override band
is used.

## Lock detection

In TRACK the controller keeps a running sum of (count − 512) over abutting windows. The sum is cleared on entry to
TRACK and at each loss of lock. While unlocked, the sum restarts from zero whenever it leaves ±1, and lock is asserted
when the sum has stayed within ±1 for two windows (6.55 us). While locked, loss of lock is declared when the sum leaves
±2. A loss of lock clears lock, sets lol_sticky and, with auto_recal, returns to SEARCH. If that search picks the same
band and lock is lost again before it has held for 256 windows (0.84 ms), cal_fail is raised. After 256 windows of held
lock the band counts as good again, so a slip long afterwards gets a fresh recalibration. cal_fail is also raised when
16 windows end without lock since entry to TRACK or the last loss of lock.

The sum carries the phase of fb against the target, so a loop pinned just short of a band end is caught. A loop 0.5
counts short asserts lock for a few windows before the sum leaves ±2, which is why a repeated band after a
recalibration raises cal_fail when it slips again soon.

## Locked mode change

A write of CTRL that changes mode_req starts a mode change in TRACK. Auto and coupled ask for coupled mode, direct for
direct mode, and nothing happens when the mode is already the one asked for. Band and icp are kept, the pump stays on
and lock detection continues. pk_clr is held for 16 cycles and amp_ok is read at cycle 32 with the threshold of the new
mode. A short coupled swing returns the oscillator to direct mode with fallback set and is checked again. A short
direct swing raises start_fail and stops the oscillator.

## Registers

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0x0 | CTRL | 0 enable, 1 n_sel, 2 auto_recal, 3 restart, 5:4 mode_req | 0x02 | mode_req 0 auto, 1 direct, 2 coupled (3 acts as auto). restart reads 0. |
| 0x1 | BAND | 3 override, 2:0 band | override 0, band 3 | reads return the band in use |
| 0x2 | ICP | 5 override, 4:0 icp | override 0, code 0 | reads return the code in use |
| 0x3 | MARGIN | 7:0 out-of-range margin in counts | 0x04 | |
| 0x4 | STATUS | 7 lock, 6 lol_sticky, 5 cal_fail, 4 fallback, 3 start_fail, 2:0 state | 0x00 | writing 1 to bit 6 clears lol_sticky |
| 0x5 | COUNT | 7:0 of the last window count | 0x00 | read only |
| 0x6 | COUNT | 3:0 holds bits 11:8 | 0x00 | read only |
| 0x7 | | | | reads 0, writes are ignored |
| 0x8 to 0xF | ICP_TABLE | 4:0 pump code of band (address - 8) | ICP_TABLE_RESET | bits 7:5 read 0 and are ignored on write |

The table holds one band a register, so a band's code is changed with a single write. ICP_TABLE_RESET is a 40-bit
parameter in `rtl/pll_ctrl_trim.svh`, which is generated from the committed trim table, with band 0's code in bits 4:0
and band 7's in bits 39:35.

## Verification

The logic bench (`signoff sim signoff/armswing.toml logic --corner tt`) compiles pll_ctrl in Icarus and runs two parts.
The reset test (`tb/pll_ctrl_reset_tb.sv`) resets the controller with fb held low, reads every address, runs idle past
the first window and then enabled with fb and amp_ok low, and counts every output bit found unknown (reset_unknowns).
The cocotb cases (`tb/test_pll_ctrl.py`) close the controller's loops around the time-stepped loop model of the typical
block set (`data/blocks_tt.json`). The model turns band, mode, icp, n_sel, cp_en, preset and the enables into fb edges,
and a detector model gives amp_ok from the modelled amplitude against the threshold of amp_sel. A code that the block
set's pump lacks may be held while the pump is off (an ICP override in IDLE), and fails the case only if cp_en is
asserted with it.

Stepping the model every clk cycle through 256 windows would take about 80 s a hold at the bench's rate of about 10 us
of simulated time a second. The two cases that need a long lock therefore hold it with fb taken from an ideal clock at
the reference rate while the model stands still. The ideal train starts in the phase of the model's last fb edge and
stops a whole number of fb periods later, so the model resumes with no edge gained or lost. A fall of lock during the
hold fails the case. The controller runs with its shipped count of 256 windows, and the bench sets no parameter.

The detector model is harsher than the detector. It holds the peak from the release of pk_clr, it sees the old mode's
amplitude for 200 ns after a mode change, and for 100 ns after release it drives amp_ok to the opposite of its settled
value. A controller that releases pk_clr early or reads amp_ok early therefore takes the wrong branch. Every case also
checks that pk_clr stays high for 200 ns after each mode change, that the mode does not change during SEARCH, and that
the pump and lock are asserted only in TRACK.

| Case | Set-up | Pass when |
|---|---|---|
| lock_at_5000_mhz, lock_at_4843_mhz | typical blocks, N = 32 and 31 | lock in the nearest band, coupled mode, icp from the table, phase error within 30 ps, COUNT 512 ± 1, no flag |
| target_just_above_band_vmid | curves scaled so that the nearest band counts 511 at vmid | that band is chosen and locks with vctrl above vmid |
| target_above_band_7, target_below_band_0 | band 7 counts 502, or band 0 counts 522, at vmid | cal_fail, no lock, pump off |
| coupled_swing_short | coupled amplitude at 85% of the amp_sel 1 threshold | fallback to direct mode, lock |
| direct_swing_short | direct amplitude in band 3 at 85% of the amp_sel 0 threshold | start_fail, oscillator off, coupled mode never tried |
| direct_start_at_820_ns, direct_start_too_late | start time 820 ns, or 1700 ns | search reached in coupled mode, or start_fail |
| slip_and_recover | a 300 MHz oscillator offset for 1 us in lock | loss of lock, lol_sticky, lock again in the same band |
| two_slips_far_apart | auto_recal set, the slip of slip_and_recover, lock held for 260 windows, the same slip again | each slip followed by a search back to the same band and lock, recal_same set after each search and clear after the hold, no cal_fail |
| slips_again_within_256_windows | as two_slips_far_apart with a hold of 240 windows | recal_same still set after the hold, cal_fail after the second slip with no second search, pump off and preset |
| frequency_drift_in_lock | a 40 MHz drift over 20 us in lock | lock held throughout, no loss of lock |
| locked_mode_switch | mode_req to direct, then to coupled, in lock | lock held through both changes, no flag |
| locked_switch_to_short_coupled | direct start, short coupled amplitude, mode_req to coupled in lock | back to direct mode with fallback, lock held |
| mode_request_during_search | mode_req to direct in the second search window | search held in coupled mode, direct mode and lock after it |
| register_block | idle after reset | reset values as in the table, writes read back with the table's bits 7:5 dropped, a write to one band's entry leaves the others and icp alone, code 22 written to band 3's entry reaches icp, ICP override to code 19 applied and read back, a code written without the override bit ignored, restart reads 0 |
| band_and_icp_override | BAND override to the nearest band, ICP override to code 9 | no search, lock with that band and code |
| band_7_top_half_count_short, band_7_top_two_counts_short | band 7's top (where the pump's up current runs out) 0.5 or 2 counts short of the target, MARGIN raised so that the search passes, auto_recal set | cal_fail with lol_sticky, or cal_fail with lock never asserted |

The bench prints each case with its result, then `failures`, `cases` and `reset_unknowns`. A case that cannot run,
a missing case result or an unfinished reset test makes the bench exit with an error. `tests/test_logic.py` synthesises
pll_ctrl on sky130hd in Yosys, which must finish with no latch and no error.

## Results

The figures below are from one run of the logic bench at commit 1f53efc on 2026-12-24, with the RTL in Icarus around
the time-stepped loop model and the typical block set of that commit (`make blocks` at tt, extracted core and
schematic blocks) and the trim table generated from the five block sets. They are model figures, not transistor
figures.

| Figure | Limit | Value |
|---|---|---|
| failures | 0 | 0 of 20 cases |
| cases | at least 8 | 20 |
| reset_unknowns | 0 | 0 over 57 checks |
| relock after a locked mode change, printed by locked_mode_switch | | 1.53 us to direct, 1.42 us back to coupled |
| cocotb time of two_slips_far_apart and slips_again_within_256_windows | | 16.2 s and 12.5 s |
| bench time, wall-clock | | 115 s |

The bench time was measured while other benches shared the machine. At commit c291d26, before the two slip cases, the
bench took 87 s.

A deliberate fault for the sign-off (`tests/faults/logic-range-compare.patch`) inverts the upper out-of-range compare of
the search, which the lock cases and target_above_band_7 catch. Applied to a copy at commit 1f53efc it gave 13
failures in 20 cases.
