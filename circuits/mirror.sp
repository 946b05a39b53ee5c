* mirror: beta-helper current mirror that sets VB from the DAC current

.subckt mirror x vb vbs isrc vdd33 gnd

* reference HBT and its base line, matched to the replica's
XQref cref bref gnd gnd npn13G2 Nx=1
XRb1 vbs rb1 gnd rppd w=0.5u l=9u b=8
XRb2 rb1 rb2 gnd rppd w=0.5u l=9u b=8
XRb3 rb2 rb3 gnd rppd w=0.5u l=9u b=8
XRb4 rb3 rb4 gnd rppd w=0.5u l=9u b=8
XRb5 rb4 rb5 gnd rppd w=0.5u l=9u b=8
XRb6 rb5 rb6 gnd rppd w=0.5u l=9u b=8
XRb7 rb6 rb7 gnd rppd w=0.5u l=9u b=8
XRb8 rb7 rb8 gnd rppd w=0.5u l=9u b=8
XRb9 rb8 rb9 gnd rppd w=0.5u l=9u b=8
XRb10 rb9 bref gnd rppd w=0.5u l=9u b=8

* cascode keeps Qref near the stages' VCE while x sits above 2 V
XMcas x isrc cref gnd sg13_hv_nmos w=50u l=0.5u ng=10 as=12.6p ad=10.2p ps=62.4u pd=52u

* cascode gate: 20 uA through a diode over the R_B unit (44.2k). The diode runs near
* the cascode's current density, so the two VGS cancel and Qref's collector sits at
* the unit's drop, 0.78 to 1.01 V against the stages' 0.81 to 1.10 V.
XMcb isrc isrc rcb gnd sg13_hv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRcb rcb gnd gnd rppd w=0.5u l=9u b=8

* beta helper: source follower from VDD33, wide and at the shortest hv length so it
* runs near weak inversion. It sits in an isolated p-well (nBuLay under an n-well ring
* on VDD33) with its body on VB. With the body on ground, VB near 1.9 V at the slow
* process at 85 C raised its VGS from 0.70 to 1.02 V and took the DAC out of compliance
* at 3.0 V. The well's junction to the nBuLay is not in the netlist. It hangs on VB,
* which the base lines' 56 pF already load.
XMhlp vdd33 x vb vb sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* dominant pole of the mirror loop: 22 pF, with the series RC on bias_dac's idac
* output, puts the crossover at 2 to 5 MHz, below the 10R_B line's own distributed pole. Four 60 um plates, because one
* MIM may not exceed 5625 um2 (MIM.g).
XCx1 x gnd cap_cmim w=60u l=60u
XCx2 x gnd cap_cmim w=60u l=60u
XCx3 x gnd cap_cmim w=60u l=60u
XCx4 x gnd cap_cmim w=60u l=60u


.ends mirror
