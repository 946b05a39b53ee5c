tonic_dband bias steps: replica current at every code, the whole bias loop held static

.include ../circuits/lines.sp
.include ../circuits/networks.sp
.include ../circuits/bias_dac.sp
.include ../circuits/comparator.sp
.include ../circuits/level_shifter.sp
.include ../circuits/rf_chain.sp
.include ../circuits/tonic_analog.sp

.param vdd=1.2 vdd33=3.3
.csparam level={vdd}

* the analog top between its rails and 50 ohm ports, code set from the control block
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
let irep = vector(64)
let code = 0
while code < 64
  let bit0 = level*(floor(code) - 2*floor(code/2))
  let bit1 = level*(floor(code/2) - 2*floor(code/4))
  let bit2 = level*(floor(code/4) - 2*floor(code/8))
  let bit3 = level*(floor(code/8) - 2*floor(code/16))
  let bit4 = level*(floor(code/16) - 2*floor(code/32))
  let bit5 = level*(floor(code/32) - 2*floor(code/64))
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
  alter vcode5 dc = $&bit5
  op
  let irep[code] = @q.xdut.xchain.xcore.xrep_xqrep.qnpn13g2[ic]
  let code = code + 1
end

* steps in LSB of the mean step, and the range about the nominal 0.5 mA
let lsb = (irep[63] - irep[0])/63
let step = irep[1,63] - irep[0,62]
let dnl = step/lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let lsb_pct = 100*lsb/0.5m
let range_low_pct = 100*(irep[0]/0.5m - 1)
let range_high_pct = 100*(irep[63]/0.5m - 1)
print lsb_pct dnl_max_lsb range_low_pct range_high_pct
.endc

.end
