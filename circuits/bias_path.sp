* bias_path: the bias DAC, the comparator and the code's level shifters, drawn as one cell

.include bias_dac.sp
.include comparator.sp
.include level_shifter.sp

.subckt bias_path iref x vref isrc vb vrep bias_ok cmp cmp_clk
+ code0 code1 code2 code3 code4 code5 vcc vdd33 gnd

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

.ends bias_path
