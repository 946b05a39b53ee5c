tonic_dband start-up: rails from zero, calibration, settled bias, then a 140 GHz tone

.include ../circuits/lines.sp
.include ../circuits/networks.sp
.include ../circuits/bias_path.sp
.include ../circuits/rf_chain.sp
.include ../circuits/tonic_analog.sp
.include ../circuits/tonic_dband.sp
.include ../rtl/cal_logic.sp
.include power_up.inc
.include tonic_bench.inc
.include logic_loads.inc

.param vdd=1.2 vdd33=3.3

* measurement times
* The base lines settle with a 0.6 us time constant, so the stage currents are read
* 6.5 us after the rails and reset are ready, over 4 us after the search ends. The
* tone then runs for 0.15 ns for the matching networks to ring up and 10 periods
* (71 ps) to measure. Against 0.36 ns and 20 periods this moved the gain at tt by
* 0.0007 dB, and it spares a third of the run's time steps: each of the tone's PWL
* breakpoints costs about four.
.param t_meas={t_ready+6.5u}
.param t_tone={t_meas+50n}
.param t_end={t_tone+0.15n+10/140g}
.param vin=6.32m

* 140 GHz source, -40 dBm available, and 50 ohm load
* The tone is one period of a sine in 32 points, repeated: each point is a time
* step breakpoint, so the steps shrink under 0.22 ps in the tone's window and
* nowhere else. Its fundamental is 0.028 dB under the sine's. A B-source sine with
* 1, 4 or 8 breakpoints a period took longer steps and read 0.06 to 0.07 dB under
* one with 32, so the steps stay this short.
.param tp={1/140g}
Vrf rf_src 0 pwl({0*tp/32} {0.000000*vin} {1*tp/32} {0.195090*vin} {2*tp/32} {0.382683*vin} {3*tp/32} {0.555570*vin}
+ {4*tp/32} {0.707107*vin} {5*tp/32} {0.831470*vin} {6*tp/32} {0.923880*vin} {7*tp/32} {0.980785*vin}
+ {8*tp/32} {1.000000*vin} {9*tp/32} {0.980785*vin} {10*tp/32} {0.923880*vin} {11*tp/32} {0.831470*vin}
+ {12*tp/32} {0.707107*vin} {13*tp/32} {0.555570*vin} {14*tp/32} {0.382683*vin} {15*tp/32} {0.195090*vin}
+ {16*tp/32} {0.000000*vin} {17*tp/32} {-0.195090*vin} {18*tp/32} {-0.382683*vin} {19*tp/32} {-0.555570*vin}
+ {20*tp/32} {-0.707107*vin} {21*tp/32} {-0.831470*vin} {22*tp/32} {-0.923880*vin} {23*tp/32} {-0.980785*vin}
+ {24*tp/32} {-1.000000*vin} {25*tp/32} {-0.980785*vin} {26*tp/32} {-0.923880*vin} {27*tp/32} {-0.831470*vin}
+ {28*tp/32} {-0.707107*vin} {29*tp/32} {-0.555570*vin} {30*tp/32} {-0.382683*vin} {31*tp/32} {-0.195090*vin}
+ {32*tp/32} {-0.000000*vin}) r=0 td={t_tone}
Rsrc rf_src rfin 50
Rload rfout 0 50

.save v(rfout) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(cal_fail) i(Vvcc) i(Vvdd33)
.save l.xdut.xanalog.xchain.xm1.xsc1.xl.l1#branch
.save l.xdut.xanalog.xchain.xm2.xsc2.xl.l1#branch
.save l.xdut.xanalog.xchain.xm3.xsc3.xl.l1#branch
.save l.xdut.xanalog.xchain.xm4.xsc4.xl.l1#branch

* The largest time step. The clock's edges and the tone's points still set the step as
* breakpoints wherever anything moves, as in the mismatch bench.
.param t_step=10n
.tran 1n {t_end} 0 {t_step}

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

* stage currents and power
.meas tran stub1 find i(l.xdut.xanalog.xchain.xm1.xsc1.xl.l1) at={t_meas}
.meas tran ic1 param='-stub1'
.meas tran stub2 find i(l.xdut.xanalog.xchain.xm2.xsc2.xl.l1) at={t_meas}
.meas tran ic2 param='-stub2'
.meas tran stub3 find i(l.xdut.xanalog.xchain.xm3.xsc3.xl.l1) at={t_meas}
.meas tran ic3 param='-stub3'
.meas tran stub4 find i(l.xdut.xanalog.xchain.xm4.xsc4.xl.l1) at={t_meas}
.meas tran ic4 param='-stub4'
.meas tran ic_error_pct param='20e3*max(max(abs(ic1-5m), abs(ic2-5m)), max(abs(ic3-5m), abs(ic4-5m)))'
.meas tran i_vcc avg i(Vvcc) from={t_meas-1u} to={t_meas}
.meas tran i_vdd33 avg i(Vvdd33) from={t_meas-1u} to={t_meas}
.meas tran power_mw param='-1e3*(i_vcc*vdd+i_vdd33*vdd33)'

* gain at 140 GHz, from the output's rms over the last 10 periods
.meas tran vout_rms rms v(rfout) from={t_end-10/140g} to={t_end}
.meas tran job_gain_db param='20*log10(sqrt(2)*vout_rms/(vin/2))'

.end
