# amp_ok asserted by the tank common mode at enable

While vco_en is low the tank sits at vss. When the core is enabled in direct mode the tank common mode rises to about 0.75 V within 25 ns, and the peak detector holds that rise as a peak. With pk_clr low, amp_ok (amp_sel 0) asserted 20 ns after vco_en rose, when the differential swing was 10 mV (schematic of commit 0add6c0, tt, band 6, 2026-12-22). The oscillator itself reached the amp_sel 0 amplitude about 30 ns after enable.

The oscillator bench therefore holds pk_clr for 200 ns after vco_en rises, as the controller holds it after every mode change, and prints both the time to amp_ok (start_ns) and the time to the threshold swing (swing_ns). A controller that releases pk_clr sooner can read a start that has not happened.
