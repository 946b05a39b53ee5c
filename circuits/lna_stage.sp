* lna_stage: one common-emitter npn13G2 stage with its base and collector bias lines

* The instance parameters size the parts that damp each bias line, which
* differ from stage to stage (square cap sides and rppd w and l, in m).
.subckt lna_stage b c bs cs vb vcc gnd
+ sb=10u rbw=4u rbl=1u sc=10u rcw=4u rcl=1u

* two separately drawn halves, so their area draws average; 0.5 mA per emitter as in the replica
XQa c b gnd gnd npn13G2 Nx=5
XQb c b gnd gnd npn13G2 Nx=5

* base line
* R_B is the same 44.2k unit that the replica uses ten of in series. It drops
* 215 mV at fast_hot, 306 mV at tt and 391 mV at slow_cold, and 0.86 V at the slow
* process at 85 C. A longer unit would leave the DAC under BIAS_OK's limit at code 63
* there with VDD33 at 3.0 V, and it costs the mirror loop phase with fast HBTs (see
* bias_dac.sp).
XRb vb bs gnd rppd w=0.5u l=9u b=8
* short of the base stub, sized with the stub
XCsb bs gnd cap_cmim w={sb} l={sb}
* series RC: damps the stub below the band, and its 14 pF with R_B puts the
* base line's pole at 0.26 MHz (0.32 MHz at fast_hot)
XRdb bs nrb gnd rppd w={rbw} l={rbl}
XCdb1 nrb gnd cap_cmim w=68.3u l=68.3u
XCdb2 nrb gnd cap_cmim w=68.3u l=68.3u

* collector line
* R_C/10: 49 ohm drops 245 mV at 5 mA, wide for the current
XRc vcc cs gnd rppd w=20u l=3.5u
* Short of the collector stub, 0.1 to 0.6 pF. In the band an open quarter-wave stub
* of the network shorts cs, so below the band the series RC beside it sets the
* stub's end and damps the stage where it has the most gain (60 to 130 GHz).
XCsc cs gnd cap_cmim w={sc} l={sc}
* series RC: damps the collector stub below the band
XRdc cs nrc gnd rppd w={rcw} l={rcl}
XCdc nrc gnd cap_cmim w=51.6u l=51.6u
.ends lna_stage
