* the chip logic's inputs that read the IP's code and status, one inverter each

Xl0 code0_l code0 vcc 0 sg13g2_inv_1
Xl1 code1_l code1 vcc 0 sg13g2_inv_1
Xl2 code2_l code2 vcc 0 sg13g2_inv_1
Xl3 code3_l code3 vcc 0 sg13g2_inv_1
Xl4 code4_l code4 vcc 0 sg13g2_inv_1
Xl5 code5_l code5 vcc 0 sg13g2_inv_1
Xld done_l cal_done vcc 0 sg13g2_inv_1
Xlf fail_l cal_fail vcc 0 sg13g2_inv_1
