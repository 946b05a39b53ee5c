tonic_dband_diff start-up: rails from zero, calibration, settled bias, then a differential 140 GHz tone

.include ../circuits/lines.sp
.include ../circuits/networks_diff.sp
.include ../circuits/bias_path.sp
.include ../circuits/rf_chain_diff.sp
.include ../circuits/tonic_analog_diff.sp
.include ../circuits/tonic_dband_diff.sp
.include ../rtl/cal_logic.sp
.include power_up.inc
.include tonic_bench_diff.inc
.include logic_loads.inc

.param vdd=1.2 vdd33=3.3

* measurement times and the tone, as in the start-up bench
.param t_meas={t_ready+6.5u}
.param t_tone={t_meas+50n}
.param t_end={t_tone+0.15n+10/140g}
.param vin=6.32m

* 140 GHz from two 50 ohm sources in antiphase, each -40 dBm available, and 50 ohm loads
* Each point of the one-period PWL is a time step breakpoint (see the start-up bench).
* Esrcn follows Vrfp inverted, so the n side's source has the same breakpoints.
.param tp={1/140g}
Vrfp rf_srcp 0 pwl({0*tp/32} {0.000000*vin} {1*tp/32} {0.195090*vin} {2*tp/32} {0.382683*vin} {3*tp/32} {0.555570*vin}
+ {4*tp/32} {0.707107*vin} {5*tp/32} {0.831470*vin} {6*tp/32} {0.923880*vin} {7*tp/32} {0.980785*vin}
+ {8*tp/32} {1.000000*vin} {9*tp/32} {0.980785*vin} {10*tp/32} {0.923880*vin} {11*tp/32} {0.831470*vin}
+ {12*tp/32} {0.707107*vin} {13*tp/32} {0.555570*vin} {14*tp/32} {0.382683*vin} {15*tp/32} {0.195090*vin}
+ {16*tp/32} {0.000000*vin} {17*tp/32} {-0.195090*vin} {18*tp/32} {-0.382683*vin} {19*tp/32} {-0.555570*vin}
+ {20*tp/32} {-0.707107*vin} {21*tp/32} {-0.831470*vin} {22*tp/32} {-0.923880*vin} {23*tp/32} {-0.980785*vin}
+ {24*tp/32} {-1.000000*vin} {25*tp/32} {-0.980785*vin} {26*tp/32} {-0.923880*vin} {27*tp/32} {-0.831470*vin}
+ {28*tp/32} {-0.707107*vin} {29*tp/32} {-0.555570*vin} {30*tp/32} {-0.382683*vin} {31*tp/32} {-0.195090*vin}
+ {32*tp/32} {-0.000000*vin}) r=0 td={t_tone}
Esrcn rf_srcn 0 rf_srcp 0 -1
Rsrcp rf_srcp rfinp 50
Rsrcn rf_srcn rfinn 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

* differential output, a probe that loads nothing
Ediff rfout_diff 0 rfoutp rfoutn 1

.save v(rfout_diff) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(cal_fail) i(Vvcc) i(Vvdd33)
.save l.xdut.xanalog.xchain.xm1p.xsc1.xl.l1#branch
.save l.xdut.xanalog.xchain.xm1n.xsc1.xl.l1#branch
.save l.xdut.xanalog.xchain.xm2p.xsc2.xl.l1#branch
.save l.xdut.xanalog.xchain.xm2n.xsc2.xl.l1#branch
.save l.xdut.xanalog.xchain.xm3p.xsc3.xl.l1#branch
.save l.xdut.xanalog.xchain.xm3n.xsc3.xl.l1#branch
.save l.xdut.xanalog.xchain.xm4p.xsc4.xl.l1#branch
.save l.xdut.xanalog.xchain.xm4n.xsc4.xl.l1#branch

* The largest step, as in the start-up bench. With the core as its schematic, whose
* nodes have no wiring capacitance, the first steps of the tone (22 fs, a tenth of the
* PWL's point spacing) stopped in 'timestep too small' on the mirror's base line (node
* rb6) with 10, 5 and 1 ns steps, gear, itl4=50 and even with the tone at 0 V. 1 Tohm
* from every node to ground, as in the sparam bench's plane decks, lets it through.
.options rshunt=1e12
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

* pair currents, each the sum of its two collector stubs, and the split between the sides
.meas tran stub1p find i(l.xdut.xanalog.xchain.xm1p.xsc1.xl.l1) at={t_meas}
.meas tran stub1n find i(l.xdut.xanalog.xchain.xm1n.xsc1.xl.l1) at={t_meas}
.meas tran ic1 param='-stub1p-stub1n'
.meas tran side1_pct param='100*(stub1p-stub1n)/(stub1p+stub1n)'
.meas tran stub2p find i(l.xdut.xanalog.xchain.xm2p.xsc2.xl.l1) at={t_meas}
.meas tran stub2n find i(l.xdut.xanalog.xchain.xm2n.xsc2.xl.l1) at={t_meas}
.meas tran ic2 param='-stub2p-stub2n'
.meas tran side2_pct param='100*(stub2p-stub2n)/(stub2p+stub2n)'
.meas tran stub3p find i(l.xdut.xanalog.xchain.xm3p.xsc3.xl.l1) at={t_meas}
.meas tran stub3n find i(l.xdut.xanalog.xchain.xm3n.xsc3.xl.l1) at={t_meas}
.meas tran ic3 param='-stub3p-stub3n'
.meas tran side3_pct param='100*(stub3p-stub3n)/(stub3p+stub3n)'
.meas tran stub4p find i(l.xdut.xanalog.xchain.xm4p.xsc4.xl.l1) at={t_meas}
.meas tran stub4n find i(l.xdut.xanalog.xchain.xm4n.xsc4.xl.l1) at={t_meas}
.meas tran ic4 param='-stub4p-stub4n'
.meas tran side4_pct param='100*(stub4p-stub4n)/(stub4p+stub4n)'
.meas tran ic_error_pct param='20e3*max(max(abs(ic1-5m), abs(ic2-5m)), max(abs(ic3-5m), abs(ic4-5m)))'
.meas tran side_split_pct param='max(max(abs(side1_pct), abs(side2_pct)), max(abs(side3_pct), abs(side4_pct)))'
.meas tran i_vcc avg i(Vvcc) from={t_meas-1u} to={t_meas}
.meas tran i_vdd33 avg i(Vvdd33) from={t_meas-1u} to={t_meas}
.meas tran power_mw param='-1e3*(i_vcc*vdd+i_vdd33*vdd33)'

* differential gain at 140 GHz, from the output's rms over the last 10 periods; the
* source's differential wave is vin
.meas tran vout_rms rms v(rfout_diff) from={t_end-10/140g} to={t_end}
.meas tran job_gain_db param='20*log10(sqrt(2)*vout_rms/vin)'

.end
