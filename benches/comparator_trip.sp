tonic_dband comparator trip point on the replica's and the reference's own source networks

.include ../circuits/replica.sp
.include ../circuits/bias_path.sp

.param vdd=1.2 vdd33=3.3

* trial timing as in cal_sar: set, wait a clock, compare for a clock
* The replica's VB steps so that its current moves by step_pct a trial, through
* levels steps centred on the balance point, up and back, with 2 ns edges.
.param period=200n start=1u ramp=2n levels=31 step_pct=0.1
.param vb_balance=1.18 vb_step=0
.csparam period={period} start={start} levels={levels} step_pct={step_pct}
.csparam vcc_half={vdd/2}

* rails and the chip reference
Vvcc vcc 0 {vdd}
Vvdd33 vdd33 0 {vdd33}
Iiref 0 iref 20u
Riref iref 0 100meg

* bias path at the reset code, the DAC's outputs held at the mirror's working voltages
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 {vdd}
Xbias iref idac vref isrc isink vrep bias_ok out clk code0 code1 code2 code3 code4 code5
+ vcc vdd33 0 bias_path
Vidac idac 0 2.2
Visrc isrc 0 2.0
Visink isink 0 1.15
Xlok ok_l bias_ok vcc 0 sg13g2_inv_1

* replica and its sense network, VB stepped through the threshold
.func trial(t) {floor((t - start)/period)}
.func stair(k) {min(k - (levels - 1)/2, 3*(levels - 1)/2 + 1 - k)}
.func edge(t) {min((t - start - trial(t)*period)/ramp, 1)}
.func staircase(t) {stair(trial(t) - 1) + (stair(trial(t)) - stair(trial(t) - 1))*edge(t)}
Bvb vb 0 v = vb_balance + vb_step*staircase(max(time, start))
Xrep vb vrep vref vcc 0 replica

* comparator clock from a flop through the logic's buffer
Vclk clk_flop 0 pulse(0 {vdd} {start + period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
Xbuf clk clk_flop vcc 0 sg13g2_buf_2

* decision into the search flop
Xload out_load out vcc 0 sg13g2_inv_1

.control
save v(out) v(vrep) v(vref) v(vcc) v(xrep.crep) @q.xrep.xqrep.qnpn13g2[ic]

* balance: the replica current at which VREP equals VREF, with R_C read from the
* operating point; a second operating point gives the current's slope against VB,
* and two Newton steps put VB on the balance.
* Values pass between plots as shell variables, since each analysis opens a new plot.
op
let r_c = (v(vcc) - v(xrep.crep))/@q.xrep.xqrep.qnpn13g2[ic]
let i_balance = (v(vcc) - v(vref))/r_c
let i_first = @q.xrep.xqrep.qnpn13g2[ic]
set r_c = $&r_c
set i_balance = $&i_balance
set i_first = $&i_first
alterparam vb_balance=1.181
reset
op
let slope = (@q.xrep.xqrep.qnpn13g2[ic] - $i_first)/1e-3
let vb_found = 1.18 + ($i_balance - $i_first)/slope
let vb_found_step = step_pct/100*$i_balance/slope
set vb_found = $&vb_found
set vb_found_step = $&vb_found_step
set slope = $&slope
alterparam vb_balance=$vb_found
reset
op
let vb_found = $vb_found + ($i_balance - @q.xrep.xqrep.qnpn13g2[ic])/$slope
set vb_found = $&vb_found
alterparam vb_balance=$vb_found
alterparam vb_step=$vb_found_step
reset

let t_stop = start + 2*levels*period + 50n
* largest step 5 ns: the comparator clock's edges are breakpoints, so the step still
* shrinks where the comparator decides; a 2 ns edge of VB, a B source with no
* breakpoints, may fall in one step, 100 ns before the decision that reads it;
* linearize reads every 0.5 ns
tran 0.5n $&t_stop 0 5n

* decision and replica current of every trial, read just before the comparator
* clock falls; the current is the drop across R_C
linearize v(out) v(xrep.crep) v(vcc)
let trials = 2*levels
let decision = vector(trials)
let current = vector(trials)
let k = 0
while k < trials
  let t_read = start + k*period + period - 5n
  let index = floor(t_read/0.5n + 0.5)
  let decision[k] = v(out)[index] gt vcc_half
  let current[k] = (v(vcc)[index] - v(xrep.crep)[index])/$r_c
  let k = k + 1
end

* up sweep: ones until the trip; down sweep: zeros until the trip. The trip lies
* halfway between the last trial of one decision and the first of the other.
let ones_up = mean(decision[0,levels - 1])*levels
let zeros_down = levels - mean(decision[levels,trials - 1])*levels
let i_up = (current[ones_up - 1] + current[ones_up])/2
let i_down = (current[levels + zeros_down - 1] + current[levels + zeros_down])/2
let trip_error_pct = ((i_up + i_down)/2/$i_balance - 1)*100
let trip_hysteresis_pct = (i_down - i_up)/$i_balance*100
let flips = mean(abs(decision[1,trials - 1] - decision[0,trials - 2]))*(trials - 1)
print trip_error_pct trip_hysteresis_pct flips
.endc

.end
