* the differential IP between its rails and the chip logic that reads its status and code

Xdut rfinp rfinn rfoutp rfoutn vcc vdd33 0 iref clk rst_n cal_done cal_fail code0 code1 code2 code3 code4 code5
+ tonic_dband_diff
