# Pump left enabled for a cycle after TRACK

cp_en and preset were set in each state's own branch, so when TRACK was left for SEARCH after a loss of lock, or for
FAIL after cal_fail, the pump stayed enabled and vctrl unpreset for one more clk cycle (12.8 ns). The logic bench found
it in the band-7 cases, where a recalibration and a cal_fail follow a slipping lock.

Every exit from TRACK, and the return to IDLE when enable is cleared or restart is written, now clears cp_en, sets
preset and clears lock on the same edge as the state change.
