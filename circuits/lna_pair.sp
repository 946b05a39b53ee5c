* lna_pair: one neutralised differential stage, a common-emitter npn13G2 a side

* The instance parameters size the parts that damp the bias lines (square cap sides
* and rppd w and l, in m). bs* are the base shorts and tap the collector centre tap.
.subckt lna_pair bp bn cp cn bsp bsn tap vb vcc gnd
+ sb=10u rbw=4u rbl=1u rmw=4u rml=1u rtw=4u rtl=1u st=20u

* one Nx 5 a side at 2.5 mA, 0.5 mA per emitter as in the replica
XQp cp bp gnd gnd npn13G2 Nx=5
XQn cn bn gnd gnd npn13G2 Nx=5

* Cross-coupled neutralisation, about half of Cbc (8.2 fF at tt). 1.58 um square is
* 4.0 fF with its sidewall. At cap_cmim wcs it reads 4.4 fF, and with the crossing
* wires' 0.5 fF it stays under 5.5 fF, Cbc of a side drawn three sigma small at
* hbt bcs, -20 C. The kit's least cap_cmim is 1.14 um a side (MIM.a) and 1.3 um2 (MIM.f).
XCnp cp bn cap_cmim w=1.58u l=1.58u
XCnn cn bp cap_cmim w=1.58u l=1.58u

* wire loads
Xwbp bp gnd cparasitic c=5f
Xwbn bn gnd cparasitic c=5f
Xwcp cp gnd cparasitic c=5f
Xwcn cn gnd cparasitic c=5f

* Cn crossing wires, to ground at each end and coupled across, where the coupling
* adds to Cn
Xwxcp cp gnd cparasitic c=2f
Xwxbn bn gnd cparasitic c=2f
Xwxp cp bn cparasitic c=0.5f
Xwxcn cn gnd cparasitic c=2f
Xwxbp bp gnd cparasitic c=2f
Xwxn cn bp cparasitic c=0.5f

* base line, side p
* Two R_B units in series (88 k) carry half of a stage's base current, so the drop
* is the single-ended stage's. The two sides are never joined at DC, because joined
* bases would split the pair's current by the two devices' area draws.
XRbp1 vb rbp gnd rppd w=0.5u l=9u b=8
XRbp2 rbp bsp gnd rppd w=0.5u l=9u b=8
XCsbp bsp bm cap_cmim w={sb} l={sb}
* 7 pF with 2 R_B keeps the base line's pole at 0.26 MHz, as in lna_stage
XRdbp bsp nrbp gnd rppd w={rbw} l={rbl}
XCdbp nrbp gnd cap_cmim w=68.3u l=68.3u
Xwsbp bsp gnd cparasitic c=5f

* base line, side n
XRbn1 vb rbn gnd rppd w=0.5u l=9u b=8
XRbn2 rbn bsn gnd rppd w=0.5u l=9u b=8
XCsbn bsn bm cap_cmim w={sb} l={sb}
XRdbn bsn nrbn gnd rppd w={rbw} l={rbl}
XCdbn nrbn gnd cap_cmim w=68.3u l=68.3u
Xwsbn bsn gnd cparasitic c=5f

* Common node of the base shorts. The differential mode sees each short cap to a
* virtual ground, while for the common mode, which has Cbc + Cn of feedback, the base
* stubs end in this rppd. With the tap's loads alone Scc21 reached +5 to +10 dB near
* 110 GHz at tt.
XRbm bm gnd gnd rppd w={rmw} l={rml}
Xwbm bm gnd cparasitic c=5f

* collector centre tap
* R_C/10 feeds the pair's 5 mA, so VCE still tracks the replica's. The tap is a
* virtual ground for the differential mode and has no short cap and no open stub,
* so R_C/10 and the series RC load the common mode alone, up to 300 GHz.
XRc vcc tap gnd rppd w=20u l=3.5u
XRdt tap nrt gnd rppd w={rtw} l={rtl}
XCdt nrt gnd cap_cmim w={st} l={st}
Xwt tap gnd cparasitic c=5f
.ends lna_pair
