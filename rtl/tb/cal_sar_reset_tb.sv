// Reset test of cal_sar: no output unknown once RST_N is asserted
`timescale 1ns / 1ps

module cal_sar_reset_tb;

  localparam realtime PERIOD = 100ns;
  localparam int UNITS = 3;

  // While reset is asserted the three units' BIAS_OK and cmp sit at X, 0 and 1
  localparam logic [UNITS-1:0] LEVEL = 3'b10x;

  logic                 clk = 1'bx;
  logic                 rst_n = 1'bx;
  logic                 running = 1'b0;
  logic [UNITS-1:0]     bias_ok = LEVEL;
  logic [UNITS-1:0]     cmp = LEVEL;
  logic [6*UNITS-1:0]   code;
  logic [UNITS-1:0]     cal_done, cal_fail, cmp_clk;

  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    cal_sar dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .bias_ok  (bias_ok[unit]),
      .cmp      (cmp[unit]),
      .code     (code[6*unit +: 6]),
      .cal_done (cal_done[unit]),
      .cal_fail (cal_fail[unit]),
      .cmp_clk  (cmp_clk[unit])
    );
  end

  initial
    forever begin
      #(PERIOD / 2);
      if (running) clk = ~clk;
    end

  // sampling
  int samples = 0;
  int unknowns = 0;

  task automatic sample(input string where);
    logic [8:0] outputs;
    int found;
    samples++;
    for (int unit = 0; unit < UNITS; unit++) begin
      outputs = {code[6*unit +: 6], cal_done[unit], cal_fail[unit], cmp_clk[unit]};
      found = 0;
      for (int b = 0; b < 9; b++)
        if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) found++;
      if (found > 0)
        $display("FAIL at %0.1f ns, %s, inputs at %b: code %b, done %b, fail %b, cmp_clk %b", $realtime, where,
                 LEVEL[unit], code[6*unit +: 6], cal_done[unit], cal_fail[unit], cmp_clk[unit]);
      unknowns += found;
    end
  endtask

  // 1 ns after each clock edge for CLOCKS clocks
  task automatic sample_edges(input string where, input int clocks);
    repeat (2 * clocks) begin
      @(clk);
      #1;
      sample(where);
    end
  endtask

  // BIAS_OK high and cmp alternating, to take the search to a known point
  task automatic search(input int clocks);
    @(negedge clk);
    rst_n = 1'b1;
    bias_ok = '1;
    cmp = 3'b010;
    repeat (clocks) begin
      cmp = ~cmp;
      @(negedge clk);
    end
  endtask

  // RST_N asserted PHASE after a rising edge, held for three clocks and released
  task automatic reset_at(input string state, input realtime phase);
    string where = $sformatf("reset %0.1f ns after the clock from %s", phase, state);
    @(posedge clk);
    #(phase);
    rst_n = 1'b0;
    bias_ok = LEVEL;
    cmp = LEVEL;
    #1;
    sample(where);
    sample_edges(where, 3);

    // the synchroniser holds the search in reset for two more clocks
    @(negedge clk);
    rst_n = 1'b1;
    #1;
    sample({where, ", released"});
    sample_edges({where, ", released"}, 2);
  endtask

  initial begin
    // from power-up, with the clock unknown and then stopped
    #20;
    rst_n = 1'b0;
    #1;
    sample("power-up, clock unknown");
    #20;
    clk = 1'b0;
    #1;
    sample("power-up, clock stopped low");
    #20;
    running = 1'b1;
    sample_edges("power-up, clock running", 3);

    // from mid-search, from the last bit and from done, at four phases of the clock
    for (int i = 0; i < 4; i++) begin
      realtime phase;
      phase = i == 0 ? 0ns : i == 1 ? 1ns : i == 2 ? 50ns : 73ns;
      search(10);
      reset_at("mid-search", phase);
      search(23);
      reset_at("the last bit", phase);
      search(30);
      reset_at("done", phase);
    end

    // with the clock stopped high
    search(12);
    @(posedge clk);
    running = 1'b0;
    #10;
    rst_n = 1'b0;
    bias_ok = LEVEL;
    cmp = LEVEL;
    #1;
    sample("mid-search, clock stopped high");
    #100;
    sample("mid-search, clock stopped high");
    running = 1'b1;
    sample_edges("mid-search, clock restarted", 2);

    $display("reset_samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", unknowns);
    $display("cal_sar_reset_tb: end");
    $finish;
  end

  initial begin
    #1ms;
    $display("cal_sar_reset_tb: watchdog expired");
    $finish;
  end

endmodule
