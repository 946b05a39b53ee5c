* small extracted core, capacitance only
.subckt core rfin rfout b1 c1 p1 q1 gnd
X0 p1 q1 cap_cmim l=25u w=25u
Cw0 b1 gnd 17f
Cw1 c1 gnd 1.0e-14
Cw2 b1 c1 2e-16
Cw3 p1 q1 1.9f
Cw4 q1 gnd 8.2f
Cw5 p1 gnd 3.3f
Cw6 c1 net_7 0.5f
.ends core
