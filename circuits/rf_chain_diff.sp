* rf_chain_diff: the differential signal path, lna_core_diff with one set of matching networks a side

.subckt rf_chain_diff rfinp rfinn rfoutp rfoutn vb vbs x isrc vrep vref vcc vdd33 gnd
Xcore rfinp rfinn rfoutp rfoutn vb vbs x isrc vrep vref vcc vdd33 gnd
+ q0p q0n b1p b1n bs1p bs1n c1p c1n t1 p1p p1n q1p q1n
+ b2p b2n bs2p bs2n c2p c2n t2 p2p p2n q2p q2n
+ b3p b3n bs3p bs3n c3p c3n t3 p3p p3n q3p q3n
+ b4p b4n bs4p bs4n c4p c4n t4 p4p p4n lna_core_diff

* side p
Xm0p q0p b1p bs1p gnd diff_match0
Xm1p c1p t1 p1p q1p b2p bs2p gnd diff_match1
Xm2p c2p t2 p2p q2p b3p bs3p gnd diff_match2
Xm3p c3p t3 p3p q3p b4p bs4p gnd diff_match3
Xm4p c4p t4 p4p gnd diff_match4

* side n
Xm0n q0n b1n bs1n gnd diff_match0
Xm1n c1n t1 p1n q1n b2n bs2n gnd diff_match1
Xm2n c2n t2 p2n q2n b3n bs3n gnd diff_match2
Xm3n c3n t3 p3n q3n b4n bs4n gnd diff_match3
Xm4n c4n t4 p4n gnd diff_match4
.ends rf_chain_diff
