* tonic_analog: every analog block of the IP, with the calibration logic's pins as ports

.subckt tonic_analog rfin rfout vcc vdd33 gnd iref bias_ok cmp cmp_clk
+ code0 code1 code2 code3 code4 code5

* signal path and drawn core; the mirror's sense input joins VB here
Xchain rfin rfout vb vb x isrc vrep vref vcc vdd33 gnd rf_chain

* the drawn bias path: DAC, comparator and level shifters
Xbias iref x vref isrc vb vrep bias_ok cmp cmp_clk code0 code1 code2 code3 code4 code5
+ vcc vdd33 gnd bias_path

.ends tonic_analog
