* extracted core with every port net, capacitance only
.subckt lna_core rfin rfout vb vbs x isrc vrep vref vcc vdd33 gnd q0 b1 bs1 c1 cs1 p1 q1 b2 bs2 c2 cs2 p2 q2 b3 bs3 c3 cs3 p3 q3 b4 bs4 c4 cs4 p4
Cw0 rfin gnd 1f
Cw1 rfout gnd 2f
Cw2 q0 gnd 3f
Cw3 b1 gnd 4f
Cw4 bs1 gnd 5f
Cw5 c1 gnd 6f
Cw6 cs1 gnd 7f
Cw7 p1 gnd 8f
Cw8 b2 gnd 9f
Cw9 bs2 gnd 10f
Cw10 c2 gnd 11f
Cw11 cs2 gnd 12f
Cw12 p2 gnd 13f
Cw13 b3 gnd 14f
Cw14 bs3 gnd 15f
Cw15 c3 gnd 16f
Cw16 cs3 gnd 17f
Cw17 p3 gnd 18f
Cw18 b4 gnd 19f
Cw19 bs4 gnd 20f
Cw20 c4 gnd 21f
Cw21 cs4 gnd 22f
Cw22 p4 gnd 23f
Cw23 q1 gnd 24f
Cw24 q2 gnd 25f
Cw25 q3 gnd 26f
Cw26 rfin q0 0.5f
Cw27 p1 q1 2f
Cw28 p4 rfout 3f
Cw29 b1 c1 0.25f
.ends lna_core
