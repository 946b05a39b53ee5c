* StrongARM comparator with SR latch
.subckt comparator clk inp inn out outb vcc gnd

* input pair and tail
XM1 int_p inp tail gnd sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; 40 um2, 0.64 mV sigma each, W/L 160 for gain while integrating
XM2 int_n inn tail gnd sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; matches XM1, own instance
XM0 tail clk gnd gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail switch, weak so the pair integrates in moderate inversion

* cross-coupled latch
XM3 lat_p lat_n int_p gnd sg13_lv_nmos w=12u l=1.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 18 um2, latch offset well under the pair once divided by the integration gain
XM4 lat_n lat_p int_n gnd sg13_lv_nmos w=12u l=1.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as XM3
XM5 lat_p lat_n vcc vcc sg13_lv_pmos w=8u l=1.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 12 um2, 0.6 mV sigma
XM6 lat_n lat_p vcc vcc sg13_lv_pmos w=8u l=1.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XM5

* reset while clk is low
XM7 lat_p clk vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset
XM8 lat_n clk vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset
XM9 int_p clk vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset, clears memory on the pair drains
XM10 int_n clk vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset, clears memory on the pair drains

* buffers, equal loads on both latch nodes
XISN set lat_p gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inverter
XISP set lat_p vcc vcc sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inverter
XIRN reset lat_n gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inverter
XIRP reset lat_n vcc vcc sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inverter

* NOR SR latch, holds between decisions
XNQA out reset gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; nor2
XNQB out outb gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; nor2
XPQA q_mid reset vcc vcc sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u ; nor2, series pull-up
XPQB out outb q_mid vcc sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u ; nor2, series pull-up
XNBA outb set gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; nor2
XNBB outb out gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; nor2
XPBA qb_mid set vcc vcc sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u ; nor2, series pull-up
XPBB outb out qb_mid vcc sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u ; nor2, series pull-up

.ends comparator
