# A band that once came back from a recalibration was failed for life

recal_same was set when a recalibration after a loss of lock picked the band it had left, and it was cleared only on
leaving IDLE. With auto_recal set, a slip hours after a good recovery therefore went straight to FAIL with cal_fail, the
pump off and preset on, instead of recalibrating. It is case R10 of the Design review, and case D7 there asks that a
band which cannot hold lock still end in cal_fail.

recal_same is now cleared once lock has held for 256 windows (0.84 ms) after the recalibration. A band that cannot
hold lock still slips well within that time and ends in cal_fail. The logic bench checks both sides of the count with
a hold of 260 windows, after which a second slip is recalibrated, and of 240 windows, after which it raises cal_fail.
With the count changed to 128 or 512 windows one of the two cases fails.
