* the beta-helper mirror's loop probe, rails, code and bias path, shared by the loop benches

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

* the bias path, with the mirror's sense input vbs apart from VB
Xbias iref x vref isrc vb vrep bias_ok cmp cmp_clk code0 code1 code2 code3 code4 code5
+ vcc vdd33 0 bias_path
Xlok ok_l bias_ok vcc 0 sg13g2_inv_1
Xlcmp cmp_l cmp vcc 0 sg13g2_inv_1

* At rc_slow_dev_fast_hot and code 32 the operating point failed every stepping method
* and then the transient fallback. A start near the typical VB and node x finds it.
.nodeset v(vb)=1.2 v(x)=2.1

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
