tonic_dband bias path: power-up and calibration on the drawn bias path, lna_core as its schematic

.include ../circuits/lines.sp
.include ../circuits/networks.sp
.include ../circuits/lna_core.sp
.include ../circuits/bias_path.sp
.include ../circuits/rf_chain.sp
.include ../circuits/tonic_analog.sp
.include ../circuits/tonic_dband.sp
.include ../rtl/cal_logic.sp
.include power_up.inc
.include tonic_bench.inc
.include logic_loads.inc

.param vdd=1.2 vdd33=3.3

.include settled_bias.inc

.end
