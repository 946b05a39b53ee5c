* extracted core with a broken capacitor value
.subckt core b1 c1 gnd
Cw0 b1 gnd 17x
.ends core
