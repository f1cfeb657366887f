* armswing-synth loop, every analog block as transistors

.subckt pll ref lo_p lo_n vctrl fb clk amp_ok band2 band1 band0 mode vco_en n_sel icp4 icp3 icp2 icp1 icp0 cp_en preset
+ bias_en amp_sel pk_clr vdd vss
xrefbuf ref refb_out vdd vss refbuf
xpfd refb_out fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en preset vmid iref vcp vdd vss cp
xlf vcp vctrl vss lf
xvco tank_p tank_n lo_p lo_n vctrl vvar band2 band1 band0 mode vco_en itail ishift ibuf vdd vss vco
xprescaler tank_p tank_n mc pout ipre vdd vss prescaler
xcounters pout refb_out n_sel fb mc clk vdd vss counters
xbias vdd vss bias_en itail ishift ibuf ipre iref ipk vmid vvar bias
xpeakdet tank_p tank_n ipk vmid amp_sel pk_clr amp_ok vdd vss peakdet
.ends pll
