* replica: one-tenth copy of a stage, with the comparator's two sense networks

.subckt replica vb vrep vref vcc gnd

* replica HBT, one tenth of a stage's emitter
XQrep crep brep gnd gnd npn13G2 Nx=1

* base line: ten R_B units in series, the scaled copy of a stage's R_B
XRb1 vb rb1 gnd rppd w=0.5u l=9u b=8
XRb2 rb1 rb2 gnd rppd w=0.5u l=9u b=8
XRb3 rb2 rb3 gnd rppd w=0.5u l=9u b=8
XRb4 rb3 rb4 gnd rppd w=0.5u l=9u b=8
XRb5 rb4 rb5 gnd rppd w=0.5u l=9u b=8
XRb6 rb5 rb6 gnd rppd w=0.5u l=9u b=8
XRb7 rb6 rb7 gnd rppd w=0.5u l=9u b=8
XRb8 rb7 rb8 gnd rppd w=0.5u l=9u b=8
XRb9 rb8 rb9 gnd rppd w=0.5u l=9u b=8
XRb10 rb9 brep gnd rppd w=0.5u l=9u b=8

* R_C, R_REF and the sense resistor share one 2.5k unit (w 1u, l 9.45u) so their
* ratio is set by counting: R_C is five in parallel (500), the others five in series
XRc1 vcc crep gnd rppd w=1u l=9.45u
XRc2 vcc crep gnd rppd w=1u l=9.45u
XRc3 vcc crep gnd rppd w=1u l=9.45u
XRc4 vcc crep gnd rppd w=1u l=9.45u
XRc5 vcc crep gnd rppd w=1u l=9.45u

* sense: equal to R_REF so both comparator inputs see the same source
XRs1 crep rs1 gnd rppd w=1u l=9.45u
XRs2 rs1 rs2 gnd rppd w=1u l=9.45u
XRs3 rs2 rs3 gnd rppd w=1u l=9.45u
XRs4 rs3 rs4 gnd rppd w=1u l=9.45u
XRs5 rs4 rs5 gnd rppd w=1u l=9.45u
XRs6 rs5 vrep gnd rppd w=4u l=1.04u
XCrep vrep vcc cap_cmim w=25.8u l=25.8u
* Kickback balance. On the drawn bias path the comparator's own nodes couple about
* 8.5 fF of wiring into VREF and 2.7 fF into VREP, which outweighs VREF's extra
* 26 fF to ground, so the dummy on VREP shrank from 19 to 6 fF. The trip bench then
* reads 0.09, 0.25 and -0.06 % at tt, slow_cold and fast_hot (0.19, 0.25, 0.04 % before).
XCdum vrep gnd cap_cmim w=2u l=2u

* reference: the bias_dac's 20 uA copy across R_REF gives 250 mV
* XRr6 (85 ohm, 0.68% of R_REF) raises the threshold by half an LSB (0.25%), by the
* stages' systematic shortfall against ten replicas (0.31%, the mean of 0.34% at tt,
* 0.46% at slow_cold and 0.13% at fast_hot from the ratio bench) and by the 20 uA
* copy's shortfall (0.12% at tt). The search keeps the last code below its threshold,
* so the stages then end within half an LSB of 5 mA.
XRr1 vcc rr1 gnd rppd w=1u l=9.45u
XRr2 rr1 rr2 gnd rppd w=1u l=9.45u
XRr3 rr2 rr3 gnd rppd w=1u l=9.45u
XRr4 rr3 rr4 gnd rppd w=1u l=9.45u
XRr5 rr4 rr5 gnd rppd w=1u l=9.45u
XRr6 rr5 vref gnd rppd w=4u l=1.04u
XCref vref vcc cap_cmim w=25.8u l=25.8u


.ends replica
