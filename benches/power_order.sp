tonic_dband power order: a power-up with late or slow rails against the normal one

* One sample, two power-ups. The first runs the case that the deck's parameters set
* (vdd33_delay, iref_delay, t_rail, vdd33_ramp of power_up.inc); the second the normal
* order, with VCC and VDD33 ramped together over 1 us and IREF following VDD33. Each
* reads the code and the stage currents 6.5 us after its rails, IREF and reset are
* ready, as the mismatch bench does. The case must end within one code of the normal
* power-up and with every stage within 8% of 5 mA.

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
.param t_meas={t_ready+6.5u}
* re-evaluated by reset, so they follow each run's parameters
.csparam t_meas_run={t_meas} t_release_run={t_release} vdd_half={vdd/2}

Rsrc rfin 0 50
Rload rfout 0 50

.control
save v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(cal_fail)
save l.xdut.xanalog.xchain.xm1.xsc1.xl.l1#branch l.xdut.xanalog.xchain.xm2.xsc2.xl.l1#branch
save l.xdut.xanalog.xchain.xm3.xsc3.xl.l1#branch l.xdut.xanalog.xchain.xm4.xsc4.xl.l1#branch

* the case; the largest step is the mismatch bench's 10 ns, and the clock's and rails'
* breakpoints set it wherever anything moves
let t_stop = t_meas_run + 0.1u
tran 1n $&t_stop 0 10n
meas tran t_done when v(cal_done)=$&vdd_half rise=last
meas tran done_case find v(cal_done) at=$&t_meas_run
meas tran b0 find v(code0) at=$&t_meas_run
meas tran b1 find v(code1) at=$&t_meas_run
meas tran b2 find v(code2) at=$&t_meas_run
meas tran b3 find v(code3) at=$&t_meas_run
meas tran b4 find v(code4) at=$&t_meas_run
meas tran b5 find v(code5) at=$&t_meas_run
meas tran s1 find l.xdut.xanalog.xchain.xm1.xsc1.xl.l1#branch at=$&t_meas_run
meas tran s2 find l.xdut.xanalog.xchain.xm2.xsc2.xl.l1#branch at=$&t_meas_run
meas tran s3 find l.xdut.xanalog.xchain.xm3.xsc3.xl.l1#branch at=$&t_meas_run
meas tran s4 find l.xdut.xanalog.xchain.xm4.xsc4.xl.l1#branch at=$&t_meas_run
* the stubs' currents flow out of the collectors, so each stage's is minus its stub's
let code = (done_case gt vdd_half)*((b0 gt vdd_half) + 2*(b1 gt vdd_half) + 4*(b2 gt vdd_half) + 8*(b3 gt vdd_half) + 16*(b4 gt vdd_half) + 32*(b5 gt vdd_half))
let ic_error_pct = 20e3*max(max(abs(-s1 - 5m), abs(-s2 - 5m)), max(abs(-s3 - 5m), abs(-s4 - 5m)))
* clocks from reset's release to CAL_DONE's last rise, so the wait for the rails counts
let cal_clocks = ceil((t_done - t_release_run)/100n)
set code = $&code
set ic_error_pct = $&ic_error_pct
set cal_clocks = $&cal_clocks

* the normal order
alterparam vcc_delay=0
alterparam vdd33_delay=0
alterparam iref_delay=0
alterparam t_rail=1u
alterparam vdd33_ramp=1u
reset
let t_stop = t_meas_run + 0.1u
tran 1n $&t_stop 0 10n
meas tran done_normal find v(cal_done) at=$&t_meas_run
meas tran n0 find v(code0) at=$&t_meas_run
meas tran n1 find v(code1) at=$&t_meas_run
meas tran n2 find v(code2) at=$&t_meas_run
meas tran n3 find v(code3) at=$&t_meas_run
meas tran n4 find v(code4) at=$&t_meas_run
meas tran n5 find v(code5) at=$&t_meas_run
meas tran m1 find l.xdut.xanalog.xchain.xm1.xsc1.xl.l1#branch at=$&t_meas_run
meas tran m2 find l.xdut.xanalog.xchain.xm2.xsc2.xl.l1#branch at=$&t_meas_run
meas tran m3 find l.xdut.xanalog.xchain.xm3.xsc3.xl.l1#branch at=$&t_meas_run
meas tran m4 find l.xdut.xanalog.xchain.xm4.xsc4.xl.l1#branch at=$&t_meas_run
let code_normal = (n0 gt vdd_half) + 2*(n1 gt vdd_half) + 4*(n2 gt vdd_half) + 8*(n3 gt vdd_half) + 16*(n4 gt vdd_half) + 32*(n5 gt vdd_half)
let code_normal = code_normal*(done_normal gt vdd_half)
let code_shift = $code - code_normal
let ic_error_normal_pct = 20e3*max(max(abs(-m1 - 5m), abs(-m2 - 5m)), max(abs(-m3 - 5m), abs(-m4 - 5m)))
let code = $code
let ic_error_pct = $ic_error_pct
let cal_clocks = $cal_clocks
print code code_normal code_shift ic_error_pct ic_error_normal_pct cal_clocks
.endc

.end
