* the IP between its rails and the chip logic that reads its status and code

Xdut rfin rfout vcc vdd33 0 iref clk rst_n cal_done cal_fail code0 code1 code2 code3 code4 code5 tonic_dband

Xl0 code0_l code0 vcc 0 sg13g2_inv_1
Xl1 code1_l code1 vcc 0 sg13g2_inv_1
Xl2 code2_l code2 vcc 0 sg13g2_inv_1
Xl3 code3_l code3 vcc 0 sg13g2_inv_1
Xl4 code4_l code4 vcc 0 sg13g2_inv_1
Xl5 code5_l code5 vcc 0 sg13g2_inv_1
Xld done_l cal_done vcc 0 sg13g2_inv_1
Xlf fail_l cal_fail vcc 0 sg13g2_inv_1
