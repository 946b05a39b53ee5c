* tonic_dband_diff: the whole differential IP, analog top and calibration logic

.subckt tonic_dband_diff rfinp rfinn rfoutp rfoutn vcc vdd33 gnd iref clk rst_n cal_done cal_fail
+ code0 code1 code2 code3 code4 code5
Xanalog rfinp rfinn rfoutp rfoutn vcc vdd33 gnd iref bias_ok cmp cmp_clk code0 code1 code2 code3 code4 code5
+ tonic_analog_diff
Xlogic clk rst_n bias_ok cmp code0 code1 code2 code3 code4 code5 cal_done cal_fail cmp_clk vcc gnd
+ cal_logic vlogic={vdd}
.ends tonic_dband_diff
