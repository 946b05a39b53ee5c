tonic_dband bias ratio: each stage's current against ten times the replica's

.include ../circuits/lines.sp
.include ../circuits/networks.sp
.include ../circuits/bias_path.sp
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

* At slow_cold the operating point needs more than ngspice's 100 Newton iterations a
* gmin step. With the default every stepping method fails there, and the figure would
* come from the transient fallback.
.option itl1=400

.control
op
* The replica keeps its own name in the extracted core. A stage's two halves do not,
* so its current is read on its collector stub, its only DC path.
let replica = @q.xdut.xchain.xcore.xrep_xqrep.qnpn13g2[ic]
let ratio1 = -i(l.xdut.xchain.xm1.xsc1.xl.l1)/(10*replica)
let ratio2 = -i(l.xdut.xchain.xm2.xsc2.xl.l1)/(10*replica)
let ratio3 = -i(l.xdut.xchain.xm3.xsc3.xl.l1)/(10*replica)
let ratio4 = -i(l.xdut.xchain.xm4.xsc4.xl.l1)/(10*replica)
let ratio_error_pct = 100*max(max(abs(ratio1 - 1), abs(ratio2 - 1)), max(abs(ratio3 - 1), abs(ratio4 - 1)))
print ratio1 ratio2 ratio3 ratio4 ratio_error_pct
.endc

.end
