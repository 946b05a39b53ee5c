* level_shifter: 1.2 V logic to 3.3 V, cross-coupled sg13_hv PMOS with NMOS pull-downs

.subckt level_shifter in out outb vcc vdd33 gnd

* input inverter on vcc
* lv devices, because an hv gate at 1.08 V in slow_cold would switch late and weakly
xinvn inb in gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xinvp inb in vcc vcc sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u

* pull-downs
* wide, so that with its gate at 1.08 V in slow_cold each one still sinks 3 times the
* current of a fully-on latch PMOS at 3.6 V (5 times at 3.0 V)
xpdn outb in gnd gnd sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpdp out inb gnd gnd sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* latch
* narrow and long to lose the fight with the pull-downs; a 2 um length still charges
* a 20 fF load in a few ns, against a code that changes once in 200 ns
xlatb outb out vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlat out outb vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends level_shifter
