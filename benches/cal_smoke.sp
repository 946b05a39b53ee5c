cal_smoke: calibration logic through d_cosim, level shifters and a loop stand-in

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../rtl/cal_logic.sp
.include ../circuits/level_shifter.sp

.param vdd=1.2 vdd33=3.3
.temp 27

* supplies
vcc vcc 0 {vdd}
vdd33 vdd33 0 {vdd33}

* clock, 10 MHz with rising edges at 50 ns + k 100 ns, stopped at 15.5 us for the missing-clock case
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 155)
rclk clk_src clk 50

* reset, released 30 ns after a rising edge in each case
vrst rst_src 0 pwl(0 0 0.53u 0 0.531u {vdd}
+ 3.5u {vdd} 3.501u 0 4.03u 0 4.031u {vdd}
+ 7.0u {vdd} 7.001u 0 7.53u 0 7.531u {vdd}
+ 12.0u {vdd} 12.001u 0 12.53u 0 12.531u {vdd}
+ 15.7u {vdd} 15.701u 0 16.03u 0 16.031u {vdd})
rrst rst_src rst_n 50

* BIAS_OK, dropped for 300 ns in the middle of the third search
vbias bias_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 8.33u {vdd} 8.331u 0 8.63u 0 8.631u {vdd})
rbias bias_src bias_ok 50

* logic
xlogic clk rst_n bias_ok cmp code0 code1 code2 code3 code4 code5 cal_done cal_fail cmp_clk
+ vcc 0 cal_logic vlogic={vdd}

* level shifters
xls0 code0 dac0 dac0_b vcc vdd33 0 level_shifter
xls1 code1 dac1 dac1_b vcc vdd33 0 level_shifter
xls2 code2 dac2 dac2_b vcc vdd33 0 level_shifter
xls3 code3 dac3 dac3_b vcc vdd33 0 level_shifter
xls4 code4 dac4 dac4_b vcc vdd33 0 level_shifter
xls5 code5 dac5 dac5_b vcc vdd33 0 level_shifter

* DAC switch gates and wiring on each shifter output
.subckt dac_switch_load out outb gnd
xgate gnd out gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgateb gnd outb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire out gnd 5f
cwireb outb gnd 5f
.ends dac_switch_load
xload0 dac0 dac0_b 0 dac_switch_load
xload1 dac1 dac1_b 0 dac_switch_load
xload2 dac2 dac2_b 0 dac_switch_load
xload3 dac3 dac3_b 0 dac_switch_load
xload4 dac4 dac4_b 0 dac_switch_load
xload5 dac5 dac5_b 0 dac_switch_load

* loop stand-in
* The shifted code is read as a number in LSB and compared with a target that steps
* per case. The decision reaches cmp through a kit latch that is transparent only
* while cmp_clk is high, as the comparator's own latch would hold it.
vtarget target 0 pwl(0 37.5 3.5u 37.5 3.501u 70 7u 70 7.001u 12.5 12u 12.5 12.001u -3)
bcode code_value 0 v=(v(dac0) + 2*v(dac1) + 4*v(dac2) + 8*v(dac3) + 16*v(dac4)
+ + 32*v(dac5)) / v(vdd33)
bdecide decide 0 v=v(vcc) * 0.5 * (1 + tanh(10 * (v(target) - v(code_value))))
xlatch cmp decide cmp_clk vcc 0 sg13g2_dlhq_1

.control
pre_set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
save vcc clk rst_n bias_ok cal_done cal_fail cmp_clk code_value target
tran 20n 17.5u

* one case a window: from its reset to its end
compose starts values 0 3.5u 7.0u 12.0u 15.7u
compose ends values 3.45u 6.95u 11.95u 15.45u 17.45u
meas tran vdd_level find v(vcc) at=1u
let half = vdd_level / 2
let period = 100n

let index = 0
repeat 5
  let case = index + 1
  let start = starts[index]
  let stop = ends[index]
  meas tran t_release when v(rst_n)=$&half rise=1 from=$&start to=$&stop
  meas tran target_read find v(target) at=$&stop
  meas tran code_read find v(code_value) at=$&stop
  meas tran done_read find v(cal_done) at=$&stop
  meas tran fail_read find v(cal_fail) at=$&stop
  meas tran cmp_clk_high integ v(cmp_clk) from=$&start to=$&stop
  let code = floor(code_read + 0.5)
  let done = floor(done_read / vdd_level + 0.5)
  let fail = floor(fail_read / vdd_level + 0.5)
  let pulses = floor(cmp_clk_high / (vdd_level * period) + 0.5)
  echo target_lsb_$&case = $&target_read
  echo code_$&case = $&code
  echo cal_done_$&case = $&done
  echo cal_fail_$&case = $&fail
  echo cmp_clk_pulses_$&case = $&pulses
  if done > 0
    meas tran t_done when v(cal_done)=$&half rise=1 from=$&t_release to=$&stop
    let cal_clocks = ceil((t_done - t_release) / period)
    echo cal_clocks_$&case = $&cal_clocks
  end
  let index = index + 1
end

* the third case counted again from the return of BIAS_OK
meas tran t_bias_back when v(bias_ok)=$&half rise=2
meas tran t_done_3 when v(cal_done)=$&half rise=1 from=7.0u to=11.95u
let cal_clocks_bias_3 = ceil((t_done_3 - t_bias_back) / period)
echo cal_clocks_bias_3 = $&cal_clocks_bias_3

rusage time
rusage tranpoints
rusage traniter
.endc

.end
