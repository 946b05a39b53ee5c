tonic_dband mirror loop: loop gain of the beta-helper mirror by Tian's method

.include ../circuits/lines.sp
.include ../circuits/networks.sp
.include ../circuits/bias_path.sp
.include ../circuits/rf_chain.sp

.param vdd=1.2 vdd33=3.3

* the analog top as in tonic_analog, with the mirror's sense input apart from VB
Xchain rfin rfout vb vbs x isrc vrep vref vcc vdd33 0 rf_chain
Rsrc rfin 0 50
Rload rfout 0 50

.include mirror_loop.inc

.end
