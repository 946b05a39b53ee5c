* lna_core_diff: the differential core, four neutralised pairs, the DC blocks of both sides, the replica and the mirror

.include lna_pair.sp
.include replica.sp
.include mirror.sp

* Every node where a line of networks_diff.sp lands is a port, p and n sides
* alike. The DC block of network k sits between pk (collector side) and qk (base
* side), and tk is pair k's collector centre tap.
.subckt lna_core_diff rfinp rfinn rfoutp rfoutn vb vbs x isrc vrep vref vcc vdd33 gnd
+ q0p q0n b1p b1n bs1p bs1n c1p c1n t1 p1p p1n q1p q1n
+ b2p b2n bs2p bs2n c2p c2n t2 p2p p2n q2p q2n
+ b3p b3n bs3p bs3n c3p c3n t3 p3p p3n q3p q3n
+ b4p b4n bs4p bs4n c4p c4n t4 p4p p4n

* pairs: the base shorts and damping are sized with each pair's networks, which are
* fitted on the common-mode half circuit as well (rf_match.py --pair --common). The
* common rppd of the base shorts (2 k) and the tap's series RC (18 ohm and 0.95 pF)
* were then set on the four-port deck at the fast, cold crossings, where Scc21 peaks
* near 50 and 125 GHz. A lower tap resistance raises the 125 GHz peak, and a higher one
* or a smaller tap cap raises the common mode from 5 to 50 GHz.
XP1 b1p b1n c1p c1n bs1p bs1n t1 vb vcc gnd lna_pair sb=57.37u rbw=5u rbl=0.66u rmw=4u rml=30.55u rtw=12.5u rtl=0.60u st=25.11u
XP2 b2p b2n c2p c2n bs2p bs2n t2 vb vcc gnd lna_pair sb=10.39u rbw=4u rbl=1.13u rmw=4u rml=30.55u rtw=12.5u rtl=0.60u st=25.11u
XP3 b3p b3n c3p c3n bs3p bs3n t3 vb vcc gnd lna_pair sb=18.43u rbw=15u rbl=0.56u rmw=4u rml=30.55u rtw=12.5u rtl=0.60u st=25.11u
XP4 b4p b4n c4p c4n bs4p bs4n t4 vb vcc gnd lna_pair sb=17.03u rbw=9.5u rbl=0.67u rmw=4u rml=30.55u rtw=12.5u rtl=0.60u st=25.11u

* DC blocks. The input pair is part of M0's match, the others only block DC.
XC0p rfinp q0p cap_cmim w=12.44u l=12.44u
XC0n rfinn q0n cap_cmim w=12.44u l=12.44u
XC1p p1p q1p cap_cmim w=22.26u l=22.26u
XC1n p1n q1n cap_cmim w=22.26u l=22.26u
XC2p p2p q2p cap_cmim w=25.68u l=25.68u
XC2n p2n q2n cap_cmim w=25.68u l=25.68u
XC3p p3p q3p cap_cmim w=25.73u l=25.73u
XC3n p3n q3n cap_cmim w=25.73u l=25.73u
XC4p p4p rfoutp cap_cmim w=24.23u l=24.23u
XC4n p4n rfoutn cap_cmim w=24.23u l=24.23u

* pad shunts, 2k a side as in lna_core, so mu stays above 1 at 10 MHz
XRinp rfinp gnd gnd rppd w=1u l=7.47u
XRinn rfinn gnd gnd rppd w=1u l=7.47u
XRoutp rfoutp gnd gnd rppd w=1u l=7.47u
XRoutn rfoutn gnd gnd rppd w=1u l=7.47u

* bias: the replica and the mirror of the single-ended core, unchanged. VB runs
* to all eight base lines.
Xrep vb vrep vref vcc gnd replica
Xmir x vb vbs isrc vdd33 gnd mirror

* wire loads of the bias nets
Xwvb vb gnd cparasitic c=20f
Xwvbs vbs gnd cparasitic c=5f
Xwx x gnd cparasitic c=5f
Xwisrc isrc gnd cparasitic c=5f
Xwvrep vrep gnd cparasitic c=5f
Xwvref vref gnd cparasitic c=5f
.ends lna_core_diff
