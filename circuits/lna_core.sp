* lna_core: the drawn core, four stages with their bias lines, the DC blocks, the replica and the mirror

.include lna_stage.sp
.include replica.sp
.include mirror.sp

* Every node where a line of networks.sp lands is a port. The series DC block
* of network k sits between pk (collector side) and qk (base side).
.subckt lna_core rfin rfout vb vbs x isrc vrep vref vcc vdd33 gnd
+ q0 b1 bs1 c1 cs1 p1 q1 b2 bs2 c2 cs2 p2 q2 b3 bs3 c3 cs3 p3 q3 b4 bs4 c4 cs4 p4

* stages: the damping parts of each bias line are sized with that stage's networks.
* The collector shorts (sc) are small, because an open stub of M1 to M4 shorts each
* cs node in the band and leaves the series RC there to damp below it.
XS1 b1 c1 bs1 cs1 vb vcc gnd lna_stage sb=46.16u rbw=4u rbl=1.14u sc=8.72u rcw=7.5u rcl=0.53u
XS2 b2 c2 bs2 cs2 vb vcc gnd lna_stage sb=8.76u rbw=9.5u rbl=0.60u sc=8.18u rcw=6.5u rcl=0.66u
XS3 b3 c3 bs3 cs3 vb vcc gnd lna_stage sb=41.68u rbw=5u rbl=1.15u sc=9.49u rcw=6.5u rcl=0.54u
XS4 b4 c4 bs4 cs4 vb vcc gnd lna_stage sb=10.14u rbw=12.5u rbl=0.53u sc=20.39u rcw=4u rcl=0.59u

* DC blocks. The input one (39 fF) is part of M0's match, the others (0.9 to
* 1 pF, about 1 ohm at 140 GHz) only block DC.
XC0 rfin q0 cap_cmim w=5.04u l=5.04u
XC1 p1 q1 cap_cmim w=25.75u l=25.75u
XC2 p2 q2 cap_cmim w=24.79u l=24.79u
XC3 p3 q3 cap_cmim w=25.55u l=25.55u
XC4 p4 rfout cap_cmim w=25.35u l=25.35u

* Pad shunts outside the DC blocks. Below the band the DC blocks alone leave mu
* at 1/|S22|, only 2e-5 above 1 at 10 MHz, and 2k to ground lifts it to 1.05.
XRin rfin gnd gnd rppd w=1u l=7.47u
XRout rfout gnd gnd rppd w=1u l=7.47u

* bias: the replica at one tenth of a stage, and the beta-helper mirror that sets VB.
* The mirror's sense input vbs is a port of its own so that its loop can be opened
* at the level above, where it joins vb.
Xrep vb vrep vref vcc gnd replica
Xmir x vb vbs isrc vdd33 gnd mirror
.ends lna_core
