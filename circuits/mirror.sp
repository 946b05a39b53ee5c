* mirror: beta-helper current mirror that sets VB from the DAC current

.subckt mirror x vb vbs isrc vdd33 gnd

* reference HBT and its base line, matched to the replica's
XQref cref bref gnd gnd npn13G2 Nx=1
XRb1 vbs rb1 gnd rppd w=0.5u l=10u b=8
XRb2 rb1 rb2 gnd rppd w=0.5u l=10u b=8
XRb3 rb2 rb3 gnd rppd w=0.5u l=10u b=8
XRb4 rb3 rb4 gnd rppd w=0.5u l=10u b=8
XRb5 rb4 rb5 gnd rppd w=0.5u l=10u b=8
XRb6 rb5 rb6 gnd rppd w=0.5u l=10u b=8
XRb7 rb6 rb7 gnd rppd w=0.5u l=10u b=8
XRb8 rb7 rb8 gnd rppd w=0.5u l=10u b=8
XRb9 rb8 rb9 gnd rppd w=0.5u l=10u b=8
XRb10 rb9 bref gnd rppd w=0.5u l=10u b=8

* cascode keeps Qref near the stages' VCE while x sits above 2 V
XMcas x isrc cref gnd sg13_hv_nmos w=50u l=0.5u ng=10 as=12.6p ad=10.2p ps=62.4u pd=52u

* cascode gate: 20 uA through a diode at the cascode's current density, over 49k
* so Qref's collector sits at about 0.95 V
XMcb isrc isrc rcb gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRcb rcb gnd gnd rppd w=0.5u l=10u b=8

* beta helper: source follower from VDD33, wide so its gate stays below 2.4 V at 3.0 V
XMhlp vdd33 x vb gnd sg13_hv_nmos w=20u l=0.5u ng=4 as=4.08p ad=3.4p ps=24.08u pd=20.4u

* dominant pole of the mirror loop: 22 pF, with the series RC on bias_dac's idac
* output, puts the crossover at 3 to 6 MHz, below the 10R_B line's own distributed pole. Four 60 um plates, because one
* MIM may not exceed 5625 um2 (MIM.g).
XCx1 x gnd cap_cmim w=60u l=60u
XCx2 x gnd cap_cmim w=60u l=60u
XCx3 x gnd cap_cmim w=60u l=60u
XCx4 x gnd cap_cmim w=60u l=60u


.ends mirror
