* tonic_dband: the whole IP, analog top and calibration logic

.subckt tonic_dband rfin rfout vcc vdd33 gnd iref clk rst_n cal_done cal_fail
+ code0 code1 code2 code3 code4 code5
Xanalog rfin rfout vcc vdd33 gnd iref bias_ok cmp cmp_clk code0 code1 code2 code3 code4 code5 tonic_analog
Xlogic clk rst_n bias_ok cmp code0 code1 code2 code3 code4 code5 cal_done cal_fail cmp_clk vcc gnd
+ cal_logic vlogic={vdd}
.ends tonic_dband
