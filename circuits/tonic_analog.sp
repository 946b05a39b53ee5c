* tonic_analog: every analog block of the IP, with the calibration logic's pins as ports

.subckt tonic_analog rfin rfout vcc vdd33 gnd iref bias_ok cmp cmp_clk
+ code0 code1 code2 code3 code4 code5

* signal path and drawn core; the mirror's sense input joins VB here
Xchain rfin rfout vb vb x isrc vrep vref vcc vdd33 gnd rf_chain

* DAC and reference copies; isink is the helper's bleed on VB
Xdac iref x vref isrc vb bias_ok d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 vdd33 vcc gnd bias_dac

* comparator: VREP above VREF means the replica draws too little
Xcmp cmp_clk vrep vref cmp cmp_b vcc gnd comparator

* code to the DAC's 3.3 V switches
Xls0 code0 d0 dn0 vcc vdd33 gnd level_shifter
Xls1 code1 d1 dn1 vcc vdd33 gnd level_shifter
Xls2 code2 d2 dn2 vcc vdd33 gnd level_shifter
Xls3 code3 d3 dn3 vcc vdd33 gnd level_shifter
Xls4 code4 d4 dn4 vcc vdd33 gnd level_shifter
Xls5 code5 d5 dn5 vcc vdd33 gnd level_shifter

.ends tonic_analog
