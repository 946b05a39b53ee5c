* cal_logic: cal_sar in d_cosim behind sg13g2 standard cells, for benches

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt cal_logic clk rst_n bias_ok cmp code0 code1 code2 code3 code4 code5
+ cal_done cal_fail cmp_clk vcc gnd vlogic=1.2

* input cells
* RST_N goes through a buffer so that the logic reads it low, and stays in reset, while
* vcc is still down. The others go through inverters, which the bridge undoes, because
* the clock's edges through a buffer cost twice the run time of an inverter.
xbrst rst_in rst_n vcc gnd sg13g2_buf_1
xiclk clk_b clk vcc gnd sg13g2_inv_1
xibias bias_b bias_ok vcc gnd sg13g2_inv_1
xicmp cmp_b cmp vcc gnd sg13g2_inv_1

* to the logic
* Bridge thresholds and levels follow vlogic, which a deck sets to its own rail
* (vlogic={vdd}); they can't follow vcc as it moves.
ato [clk_b rst_in bias_b cmp_b] [~dclk drst ~dbias ~dcmp] to_logic
.model to_logic adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=20p fall_delay=20p

* logic
* Vector bits are listed MSB first, as din = {cmp, bias_ok, rst_n, clk} and
* dout = {cmp_clk, cal_fail, cal_done, ~code[5], code[4:0]}. code[5] comes out
* inverted so that the operating point, taken before d_cosim's first step with
* every output low, sees the reset code 100000.
alogic [dcmp dbias drst dclk] [dcmp_clk dcal_fail dcal_done ~dcode5 dcode4 dcode3
+ dcode2 dcode1 dcode0] cal_sar_cosim
* signoff replaces $ROOT with the project root in decks, and the command benches include
* a copy with the root filled in. ngspice itself takes the path as relative, so a deck
* run by hand must start in a folder holding a link named $ROOT to the root.
* make cosim leaves one in build/cosim, for example:
*   cd build/cosim && ngspice -b ../../benches/cal_smoke.sp
* A library that fails to load is only reported, and the run goes on with the reset code.
* Use one instance a circuit, because vlnggen's shim keeps its last outputs in a static
* array that every instance loading the same library shares.
.model cal_sar_cosim d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=200p

* from the logic
* 100 ps edges, as from a flop's output into a small gate
afrom [~dcode0 ~dcode1 ~dcode2 ~dcode3 ~dcode4 ~dcode5 ~dcal_done ~dcal_fail ~dcmp_clk]
+ [code0_b code1_b code2_b code3_b code4_b code5_b done_b fail_b
+ cmp_clk_b] from_logic
.model from_logic dac_bridge out_low=0 out_high={vlogic} t_rise=100p t_fall=100p

* output inverters
* Inverters rather than buffers halve the transistors that every time step evaluates,
* and the bridge undoes the inversion.
xicode0 code0 code0_b vcc gnd sg13g2_inv_2
xicode1 code1 code1_b vcc gnd sg13g2_inv_2
xicode2 code2 code2_b vcc gnd sg13g2_inv_2
xicode3 code3 code3_b vcc gnd sg13g2_inv_2
xicode4 code4 code4_b vcc gnd sg13g2_inv_2
xicode5 code5 code5_b vcc gnd sg13g2_inv_2
xidone cal_done done_b vcc gnd sg13g2_inv_2
xifail cal_fail fail_b vcc gnd sg13g2_inv_2
xicmpclk cmp_clk cmp_clk_b vcc gnd sg13g2_inv_4

.ends cal_logic
