tonic_dband mirror loop: loop gain of the beta-helper mirror by Tian's method

.include ../circuits/lines.sp
.include ../circuits/networks.sp
.include ../circuits/bias_dac.sp
.include ../circuits/comparator.sp
.include ../circuits/level_shifter.sp
.include ../circuits/rf_chain.sp

.param vdd=1.2 vdd33=3.3

* rails, reference, and a code on the DAC, the reset code (mid-scale) unless
* another is given (--at code=0 or 63 for the ends of the range)
.param code=32
Vvcc vcc 0 {vdd}
Vvdd33 vdd33 0 {vdd33}
Iiref 0 iref 20u
Riref iref 0 100meg
Vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcmp_clk cmp_clk 0 0

* the analog top as in tonic_analog, with the mirror's sense input apart from VB
Xchain rfin rfout vb vbs x isrc vrep vref vcc vdd33 0 rf_chain
Rsrc rfin 0 50
Rload rfout 0 50
Xdac iref x vref isrc vb bias_ok d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 vdd33 vcc 0 bias_dac
Xcmp cmp_clk vrep vref cmp cmp_b vcc 0 comparator
Xls0 code0 d0 dn0 vcc vdd33 0 level_shifter
Xls1 code1 d1 dn1 vcc vdd33 0 level_shifter
Xls2 code2 d2 dn2 vcc vdd33 0 level_shifter
Xls3 code3 d3 dn3 vcc vdd33 0 level_shifter
Xls4 code4 d4 dn4 vcc vdd33 0 level_shifter
Xls5 code5 d5 dn5 vcc vdd33 0 level_shifter
Xlok ok_l bias_ok vcc 0 sg13g2_inv_1
Xlcmp cmp_l cmp vcc 0 sg13g2_inv_1

* Tian's probe between VB and the sense input: the voltage source's + side and
* the injected current are both on vbs
Vprobe vbs vb dc 0 ac 0
Iprobe 0 vbs dc 0 ac 0

.control
op
let vb_volts = v(vb)
let helper_gate_volts = v(x)
let idac_headroom_volts = v(vdd33) - v(x)
print vb_volts helper_gate_volts idac_headroom_volts
alter Vprobe acmag=1
ac dec 20 1k 1g
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 20 1k 1g
let v1 = ac1.v(vbs)
let i1 = ac1.i(Vprobe)
let v2 = ac2.v(vbs)
let i2 = ac2.i(Vprobe)
wrdata loop_probe.txt v1 i1 v2 i2
.endc

.end
