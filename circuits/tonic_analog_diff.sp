* tonic_analog_diff: every analog block of the differential IP, with the calibration logic's pins as ports

.subckt tonic_analog_diff rfinp rfinn rfoutp rfoutn vcc vdd33 gnd iref bias_ok cmp cmp_clk
+ code0 code1 code2 code3 code4 code5

* signal path and core; the mirror's sense input joins VB here
Xchain rfinp rfinn rfoutp rfoutn vb vb x isrc vrep vref vcc vdd33 gnd rf_chain_diff

* the drawn bias path of the single-ended IP: DAC, comparator and level shifters
Xbias iref x vref isrc vb vrep bias_ok cmp cmp_clk code0 code1 code2 code3 code4 code5
+ vcc vdd33 gnd bias_path

.ends tonic_analog_diff
