tonic_dband hv stress: terminal voltages of every sg13_hv MOS at codes 0, 32 and 63

.include ../circuits/lines.sp
.include ../circuits/networks.sp
.include ../circuits/bias_path.sp
.include ../circuits/rf_chain.sp
.include ../circuits/tonic_analog.sp

.param vdd=1.2 vdd33=3.3
.csparam level={vdd}

* the analog top between its rails and 50 ohm ports, its code held by sources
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
Vcode5 code5 0 0
Rsrc rfin 0 50
Rload rfout 0 50
Xlok ok_l bias_ok vcc 0 sg13g2_inv_1
Xlcmp cmp_l cmp vcc 0 sg13g2_inv_1

.control
listing e > hv_listing.txt

* code 0
op
print all > hv_nodes_code0.txt

* code 32
alter vcode5 dc=$&level
op
print all > hv_nodes_code32.txt

* code 63
alter vcode0 dc=$&level
alter vcode1 dc=$&level
alter vcode2 dc=$&level
alter vcode3 dc=$&level
alter vcode4 dc=$&level
op
print all > hv_nodes_code63.txt
print v(bias_ok) v(xdut.x) v(xdut.vb)
.endc

.end
