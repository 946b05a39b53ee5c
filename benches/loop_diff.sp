tonic_dband_diff mirror loop: loop gain of the beta-helper mirror by Tian's method

.include ../circuits/lines.sp
.include ../circuits/networks_diff.sp
.include ../circuits/bias_path.sp
.include ../circuits/rf_chain_diff.sp

.param vdd=1.2 vdd33=3.3

* the analog top as in tonic_analog_diff, with the mirror's sense input apart from VB
Xchain rfinp rfinn rfoutp rfoutn vb vbs x isrc vrep vref vcc vdd33 0 rf_chain_diff
Rsrcp rfinp 0 50
Rsrcn rfinn 0 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

.include mirror_loop.inc

.end
