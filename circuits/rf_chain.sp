* rf_chain: the signal path, lna_core with its five matching networks

.subckt rf_chain rfin rfout vb vbs x isrc vrep vref vcc vdd33 gnd
Xcore rfin rfout vb vbs x isrc vrep vref vcc vdd33 gnd q0 b1 bs1 c1 cs1 p1 q1 b2 bs2 c2 cs2 p2 q2 b3 bs3 c3 cs3 p3 q3 b4 bs4 c4 cs4 p4 lna_core
Xm0 q0 b1 bs1 gnd match0
Xm1 c1 cs1 p1 q1 b2 bs2 gnd match1
Xm2 c2 cs2 p2 q2 b3 bs3 gnd match2
Xm3 c3 cs3 p3 q3 b4 bs4 gnd match3
Xm4 c4 cs4 p4 gnd match4
.ends rf_chain
