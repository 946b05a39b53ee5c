* bias_dac DC: IDAC against code, reference copy, headroom, BIAS_OK on a slow VDD33 ramp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/bias_dac.sp
.param vdd=1.2 vdd33=3.3
.temp 27
.csparam vcc_half={vdd/2}
.option reltol=1e-4 method=gear

* supplies and reference
Vcc vcc 0 {vdd}
Vdd33 vdd33 0 dc {vdd33} pwl(0 0 {vdd33/3.3*1m} {vdd33})
Iref 0 iref 20u
Riref iref 0 50meg
Ciref iref 0 0.5p

* loads at their working voltages
Vout idac 0 2.45
Vcopy iref_copy 0 1.0
Vsrc isrc 0 2.0
Vsink isink 0 1.1

* code as a voltage, decoded to 3.3 V levels through 1 kohm as from the level shifters
Vcode code 0 32
.func bit(c, k) {floor(c/2**k + 1e-3) - 2*floor(c/2**(k+1) + 1e-3)}
Bd0 d0s 0 v = v(vdd33)*bit(v(code), 0)
Bd1 d1s 0 v = v(vdd33)*bit(v(code), 1)
Bd2 d2s 0 v = v(vdd33)*bit(v(code), 2)
Bd3 d3s 0 v = v(vdd33)*bit(v(code), 3)
Bd4 d4s 0 v = v(vdd33)*bit(v(code), 4)
Bd5 d5s 0 v = v(vdd33)*bit(v(code), 5)
Bn0 dn0s 0 v = v(vdd33)*(1 - bit(v(code), 0))
Bn1 dn1s 0 v = v(vdd33)*(1 - bit(v(code), 1))
Bn2 dn2s 0 v = v(vdd33)*(1 - bit(v(code), 2))
Bn3 dn3s 0 v = v(vdd33)*(1 - bit(v(code), 3))
Bn4 dn4s 0 v = v(vdd33)*(1 - bit(v(code), 4))
Bn5 dn5s 0 v = v(vdd33)*(1 - bit(v(code), 5))
R0 d0s d0 1k
R1 d1s d1 1k
R2 d2s d2 1k
R3 d3s d3 1k
R4 d4s d4 1k
R5 d5s d5 1k
Rn0 dn0s dn0 1k
Rn1 dn1s dn1 1k
Rn2 dn2s dn2 1k
Rn3 dn3s dn3 1k
Rn4 dn4s dn4 1k
Rn5 dn5s dn5 1k

* BIAS_OK into a flop input
Cok bias_ok 0 5f

XD iref idac iref_copy isrc isink bias_ok d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 vdd33 vcc 0 bias_dac

.control
save i(vout) i(vcopy) i(vsrc) i(vsink) i(vdd33) v(bias_ok) v(vdd33) v(iref)

* IDAC against code
dc vcode 0 63 1
let idac = i(vout)
let nominal = 500u
let lsb = (idac[63] - idac[0])/63
let step = idac[1,63] - idac[0,62]
let dnl = step/lsb - 1
let idac_code0_ua = idac[0]*1e6
let idac_code1_ua = idac[1]*1e6
let idac_code31_ua = idac[31]*1e6
let idac_code32_ua = idac[32]*1e6
let idac_code33_ua = idac[33]*1e6
let idac_code62_ua = idac[62]*1e6
let idac_code63_ua = idac[63]*1e6
let lsb_ua = lsb*1e6
let dnl_max_lsb = vecmax(abs(dnl))
let step_min_ua = vecmin(step)*1e6
let range_low_pct = (idac[0]/nominal - 1)*100
let range_high_pct = (idac[63]/nominal - 1)*100
print idac_code0_ua idac_code1_ua idac_code31_ua idac_code32_ua idac_code33_ua idac_code62_ua idac_code63_ua
print lsb_ua dnl_max_lsb step_min_ua range_low_pct range_high_pct

* supply current besides IDAC, worst at code 0 where every bit dumps
let vdd33_other_ua = (-i(vdd33)[0] - idac[0])*1e6
print vdd33_other_ua

* reference copies
let copy_ua = -i(vcopy)[32]*1e6
let copy_error_pct = (-i(vcopy)[32]/20u - 1)*100
let isrc_ua = i(vsrc)[32]*1e6
let isink_ua = -i(vsink)[32]*1e6
let iref_pin_v = v(iref)[32]
print copy_ua copy_error_pct isrc_ua isink_ua iref_pin_v
dc vcopy 0.4 1.3 0.01
let icopy = -i(vcopy)
meas dc copy_1v0 find icopy at=1.0
let rel = icopy/copy_1v0 - 1
meas dc copy_compliance_v when rel=-0.001 cross=last
print copy_compliance_v

* headroom, code 63 and idac held at 2.45 V
alter vcode dc=63
dc vdd33 2.6 3.6 0.005
let idac_v = i(vout)
meas dc idac_3v3 find idac_v at=3.3
let err = (idac_v/idac_3v3 - 1)*100
meas dc err_3v0_pct find err at=3.0
meas dc vdd33_err_0p2 when err=-0.2 cross=last
let headroom_0p2_v = vdd33_err_0p2 - 2.45
print err_3v0_pct vdd33_err_0p2 headroom_0p2_v

* IREF that BIAS_OK needs
alter vcode dc=32
dc iref 20u 0 -0.1u
meas dc bias_ok_iref when v(bias_ok)=$&vcc_half fall=1
let bias_ok_iref_ua = bias_ok_iref*1e6
print bias_ok_iref_ua

* slow VDD33 ramp with idac held at 2.45 V
* The error is read from the first trial, 1.9 us after the rise (cal_sar's wait), to the
* end of the search. At the edge itself the comparator kicks idac through the gate of XMA.
alter iref dc=20u
tran 1u 1.3m 0 1u
let idac_t = i(vout)
meas tran t_ok when v(bias_ok)=$&vcc_half rise=1
meas tran bias_ok_rise_vdd33 find v(vdd33) at=$&t_ok
meas tran idac_final find idac_t at=1.29m
let err_t = (idac_t/idac_final - 1)*100
let t_start = t_ok + 1.9u
let t_end = t_ok + 3.6u
meas tran idac_error_at_rise_pct find err_t at=$&t_start
meas tran idac_error_search_max_pct max err_t from=$&t_start to=$&t_end
meas tran idac_error_search_min_pct min err_t from=$&t_start to=$&t_end
print bias_ok_rise_vdd33 idac_error_at_rise_pct idac_error_search_max_pct idac_error_search_min_pct
.endc
.end
