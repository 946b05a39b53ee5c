* power-up, calibration and the settled stage currents, without the 140 GHz tone

* measurement time, as in the start-up bench
* The base lines settle with a 0.6 us time constant, so the stage currents are read
* 6.5 us after the rails and reset are ready, over 4 us after the search ends.
.param t_meas={t_ready+6.5u}

* The 140 GHz tone is left out, and the step is held under 10 ns instead of 1 ns.
* The clock's and the rails' breakpoints still set the step wherever anything moves,
* and every code and stage current of the 10 samples at tt matches the start-up
* bench's. With 20 ns one sample stopped with "timestep too small" in Q_ref during the
* rail ramp.
Rsrc rfin 0 50
Rload rfout 0 50

.save v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(cal_fail) i(Vvcc) i(Vvdd33)
.save l.xdut.xanalog.xchain.xm1.xsc1.xl.l1#branch
.save l.xdut.xanalog.xchain.xm2.xsc2.xl.l1#branch
.save l.xdut.xanalog.xchain.xm3.xsc3.xl.l1#branch
.save l.xdut.xanalog.xchain.xm4.xsc4.xl.l1#branch

.tran 1n {t_meas+0.1u} 0 10n

* calibration
.meas tran t_done when v(cal_done)={vdd/2} rise=1
.meas tran cal_clocks param='ceil((t_done-t_release)/100n)'
.meas tran code_bit0 find v(code0) at={t_meas}
.meas tran code_bit1 find v(code1) at={t_meas}
.meas tran code_bit2 find v(code2) at={t_meas}
.meas tran code_bit3 find v(code3) at={t_meas}
.meas tran code_bit4 find v(code4) at={t_meas}
.meas tran code_bit5 find v(code5) at={t_meas}
* The code counts only once CAL_DONE has risen, so a run whose search never ends
* has no code.
.meas tran code param='(t_done>0)*((code_bit0>vdd/2)+2*(code_bit1>vdd/2)+4*(code_bit2>vdd/2)+8*(code_bit3>vdd/2)+16*(code_bit4>vdd/2)+32*(code_bit5>vdd/2))'
.meas tran cal_fail_level find v(cal_fail) at={t_meas}

* stage currents, on the collector stubs as in the start-up bench, and power
.meas tran stub1 find i(l.xdut.xanalog.xchain.xm1.xsc1.xl.l1) at={t_meas}
.meas tran ic1 param='-stub1'
.meas tran stub2 find i(l.xdut.xanalog.xchain.xm2.xsc2.xl.l1) at={t_meas}
.meas tran ic2 param='-stub2'
.meas tran stub3 find i(l.xdut.xanalog.xchain.xm3.xsc3.xl.l1) at={t_meas}
.meas tran ic3 param='-stub3'
.meas tran stub4 find i(l.xdut.xanalog.xchain.xm4.xsc4.xl.l1) at={t_meas}
.meas tran ic4 param='-stub4'
* each stage's own signed error, for its mean and sigma across mismatch, and the worst
.meas tran ic1_error_pct param='20e3*(ic1-5m)'
.meas tran ic2_error_pct param='20e3*(ic2-5m)'
.meas tran ic3_error_pct param='20e3*(ic3-5m)'
.meas tran ic4_error_pct param='20e3*(ic4-5m)'
.meas tran ic_error_pct param='max(max(abs(ic1_error_pct), abs(ic2_error_pct)), max(abs(ic3_error_pct), abs(ic4_error_pct)))'
.meas tran i_vcc avg i(Vvcc) from={t_meas-1u} to={t_meas}
.meas tran i_vdd33 avg i(Vvdd33) from={t_meas-1u} to={t_meas}
.meas tran power_mw param='-1e3*(i_vcc*vdd+i_vdd33*vdd33)'
