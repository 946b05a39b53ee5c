// Single-vector wrapper of cal_sar for ngspice d_cosim.
module cal_sar_cosim (
  input  logic [3:0] din,
  output logic [8:0] dout
);

  logic [5:0] code;
  logic       cal_done, cal_fail, cmp_clk;

  cal_sar calibration (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .bias_ok  (din[2]),
    .cmp      (din[3]),
    .code     (code),
    .cal_done (cal_done),
    .cal_fail (cal_fail),
    .cmp_clk  (cmp_clk)
  );

  // code[5] leaves inverted, and cal_logic inverts it back. d_cosim holds every
  // output low until its first step, so the operating point then sees the
  // reset code (mid-scale) rather than zero.
  assign dout = {cmp_clk, cal_fail, cal_done, ~code[5], code[4:0]};

endmodule
