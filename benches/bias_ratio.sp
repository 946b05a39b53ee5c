tonic_dband bias ratio: each stage's current against ten times the replica's

.include ../circuits/lines.sp
.include ../circuits/networks.sp
.include ../circuits/lna_stage.sp
.include ../circuits/replica.sp
.include ../circuits/mirror.sp
.include ../circuits/lna_core.sp
.include ../circuits/bias_dac.sp
.include ../circuits/comparator.sp
.include ../circuits/level_shifter.sp
.include ../circuits/rf_chain.sp
.include ../circuits/tonic_analog.sp

.param vdd=1.2 vdd33=3.3

* the analog top at the reset code, between its rails and 50 ohm ports
Xdut rfin rfout vcc vdd33 0 iref bias_ok cmp cmp_clk code0 code1 code2 code3 code4 code5 tonic_analog
Vvcc vcc 0 {vdd}
Vvdd33 vdd33 0 {vdd33}
Iiref 0 iref 20u
Riref iref 0 100meg
Vcmp_clk cmp_clk 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 {vdd}
Rsrc rfin 0 50
Rload rfout 0 50
Xlok ok_l bias_ok vcc 0 sg13g2_inv_1
Xlcmp cmp_l cmp vcc 0 sg13g2_inv_1

.control
op
let replica = @q.xdut.xchain.xcore.xrep.xqrep.qnpn13g2[ic]
let ratio1 = (@q.xdut.xchain.xcore.xs1.xqa.qnpn13g2[ic] + @q.xdut.xchain.xcore.xs1.xqb.qnpn13g2[ic])/(10*replica)
let ratio2 = (@q.xdut.xchain.xcore.xs2.xqa.qnpn13g2[ic] + @q.xdut.xchain.xcore.xs2.xqb.qnpn13g2[ic])/(10*replica)
let ratio3 = (@q.xdut.xchain.xcore.xs3.xqa.qnpn13g2[ic] + @q.xdut.xchain.xcore.xs3.xqb.qnpn13g2[ic])/(10*replica)
let ratio4 = (@q.xdut.xchain.xcore.xs4.xqa.qnpn13g2[ic] + @q.xdut.xchain.xcore.xs4.xqb.qnpn13g2[ic])/(10*replica)
let ratio_error_pct = 100*max(max(abs(ratio1 - 1), abs(ratio2 - 1)), max(abs(ratio3 - 1), abs(ratio4 - 1)))
print ratio1 ratio2 ratio3 ratio4 ratio_error_pct
.endc

.end
