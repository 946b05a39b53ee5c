// Self-checking testbench of cal_sar around the replica loop
`timescale 1ns / 1ps

module cal_sar_tb;

  import replica_model::*;

  localparam realtime PERIOD = 100ns;
  // The loop takes longer than a clock to settle, so a search that clocks the
  // comparator one clock after the code moves is caught.
  localparam realtime SETTLE = 150ns;
  localparam int CAL_CLOCKS_LIMIT = 40;
  localparam int SEARCH_TIMEOUT = 200;
  localparam logic [5:0] CODE_RESET = 6'd32;
  // clocks that BIAS_OK must stay high before the search may start
  localparam int BIAS_WAIT = 14;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       bias_ok = 1'b0;
  logic       cmp, cmp_model;
  logic       cmp_forced = 1'b0;
  logic       force_cmp = 1'b0;
  int         target = 32;
  logic [5:0] code;
  logic       cal_done, cal_fail, cmp_clk;

  always #(PERIOD / 2) clk = ~clk;

  assign cmp = force_cmp ? cmp_forced : cmp_model;

  cal_sar dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .bias_ok  (bias_ok),
    .cmp      (cmp),
    .code     (code),
    .cal_done (cal_done),
    .cal_fail (cal_fail),
    .cmp_clk  (cmp_clk)
  );

  replica_loop #(.SETTLE(SETTLE)) loop (
    .code    (code),
    .cmp_clk (cmp_clk),
    .target  (target),
    .cmp     (cmp_model)
  );

  // bookkeeping
  int      failures = 0;
  int      searches = 0;
  int      worst_clocks = 0;
  int      trials = 0;
  realtime code_changed = 0;
  realtime trial_rose = 0;
  realtime released = 0;
  bit      watching = 1'b0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // The code is read 1 ns after the comparator's clock rises, so that a code moved on
  // the same edge is seen however the simulator orders the two events. A reset on that
  // edge leaves a pulse of no width, which is not a trial.
  always @(posedge cmp_clk) begin
    realtime rise;
    trials++;
    rise = $realtime;
    trial_rose = rise;
    #1;
    if (watching && cmp_clk === 1'b1 && rise - code_changed < SETTLE)
      fail($sformatf("comparator clocked %0.1f ns after the code moved to %0d", rise - code_changed, code));
  end

  always @(code) code_changed = $realtime;

  // Checks between edges, once the first reset has been applied. Icarus 13 reads
  // $isunknown of a concatenation as unknown, so unknowns are found by reduction.
  always @(negedge clk)
    if (watching) begin
      if (^{code, cal_done, cal_fail, cmp_clk} === 1'bx)
        fail($sformatf("unknown output: code %b, done %b, fail %b, cmp_clk %b", code, cal_done, cal_fail, cmp_clk));
      if (cal_fail && !cal_done) fail("CAL_FAIL high without CAL_DONE");
      if (cmp_clk && cal_done) fail("comparator clocked with CAL_DONE high");
    end

  // fixed-seed xorshift for the comparator's noise while the code is held
  int unsigned noise = 32'h1d872b41;

  function automatic int unsigned draw();
    noise ^= noise << 13;
    noise ^= noise >> 17;
    noise ^= noise << 5;
    return noise;
  endfunction

  // The ideal search ends at the highest code whose trial the comparator keeps, or at 0.
  // It is found by trying every code, with none of the RTL's bit order.
  function automatic int ideal_code(input int aim);
    for (int trial = 63; trial > 0; trial--)
      if (decision(6'(trial), aim)) return trial;
    return 0;
  endfunction

  function automatic int clamp_code(input int aim);
    return aim < 0 ? 0 : aim > 63 ? 63 : aim;
  endfunction

  // Reset, then release with BIAS_OK high
  task automatic start_search(input int aim);
    @(negedge clk);
    target = aim;
    bias_ok = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    trials = 0;
    rst_n = 1'b1;
    released = $realtime;
  endtask

  task automatic wait_trials(input int count);
    int clocks = 0;
    while (trials < count && clocks < SEARCH_TIMEOUT) begin
      @(posedge clk);
      clocks++;
    end
    if (trials < count)
      fail($sformatf("%0d comparator clocks in %0d clocks, waiting for %0d", trials, SEARCH_TIMEOUT, count));
  endtask

  // CAL_DONE counted in clocks from START, as the start-up bench counts it
  task automatic wait_done(input realtime start, output int clocks);
    int waited = 0;
    while (cal_done !== 1'b1 && waited < SEARCH_TIMEOUT) begin
      @(posedge clk);
      #1;
      waited++;
    end
    clocks = cal_done === 1'b1 ? int'($ceil(($realtime - 1ns - start) / PERIOD)) : -1;
  endtask

  task automatic check_result(input string name, input int aim, input int clocks, input bit timed);
    int ideal = ideal_code(aim);
    searches++;
    if (clocks < 0) begin
      fail($sformatf("%s: CAL_DONE not high %0d clocks after the search began", name, SEARCH_TIMEOUT));
      return;
    end
    if (code !== 6'(ideal))
      fail($sformatf("%s: code %0d where the ideal search ends at %0d", name, code, ideal));
    if (cal_fail !== (ideal == 0 || ideal == 63))
      fail($sformatf("%s: CAL_FAIL %b at code %0d", name, cal_fail, code));
    if (trials != 6)
      fail($sformatf("%s: %0d comparator clocks in a 6-bit search", name, trials));
    if (timed) begin
      if (clocks > worst_clocks) worst_clocks = clocks;
      if (clocks > CAL_CLOCKS_LIMIT)
        fail($sformatf("%s: %0d clocks from reset release to CAL_DONE, over %0d", name, clocks, CAL_CLOCKS_LIMIT));
    end
  endtask

  // With the search done, the comparator's output is driven at random for CLOCKS clocks
  task automatic check_hold(input string name, input int clocks);
    logic [5:0] held_code = code;
    logic       held_fail = cal_fail;
    int         earlier = trials;
    force_cmp = 1'b1;
    repeat (clocks) begin
      @(negedge clk);
      cmp_forced = 1'(draw() % 2);
      #(1ns * (draw() % 45));
      cmp_forced = ~cmp_forced;
      @(posedge clk);
      #1;
      if (code !== held_code || cal_done !== 1'b1 || cal_fail !== held_fail) begin
        fail($sformatf("%s: code %0d, done %b, fail %b after holding code %0d", name, code, cal_done, cal_fail, held_code));
        break;
      end
    end
    force_cmp = 1'b0;
    if (trials != earlier)
      fail($sformatf("%s: %0d comparator clocks after CAL_DONE", name, trials - earlier));
  endtask

  // The search must have been abandoned, with the reset code and no clock to the comparator
  task automatic check_abandoned(input string name);
    if (code !== CODE_RESET || cal_done !== 1'b0 || cal_fail !== 1'b0 || cmp_clk !== 1'b0)
      fail($sformatf("%s: code %0d, done %b, fail %b, cmp_clk %b, not back at the reset state", name, code, cal_done,
                     cal_fail, cmp_clk));
  endtask

  // every target, and two beyond the DAC's range
  task automatic sweep();
    int clocks;
    for (int aim = -3; aim <= 66; aim++) begin
      if ((aim < 0 && aim > -3) || (aim > 63 && aim < 66)) continue;
      start_search(aim);
      wait_done(released, clocks);
      check_result($sformatf("target %0d", aim), aim, clocks, 1'b1);
      if (clocks >= 0) check_hold($sformatf("target %0d held", aim), 20);
    end
  endtask

  // BIAS_OK falls after AFTER trials (after CAL_DONE for 7) and the target moves meanwhile
  task automatic bias_drop(input int first, input int second, input int after);
    string name = $sformatf("BIAS_OK low after %0d trials", after);
    int short_widths[4] = '{1, 2, 3, BIAS_WAIT - 1};
    int earlier, clocks;
    realtime rose;
    start_search(first);
    if (after > 6) wait_done(released, clocks);
    else wait_trials(after);

    @(negedge clk);
    bias_ok = 1'b0;
    target = second;
    repeat (3) @(negedge clk);
    check_abandoned(name);
    earlier = trials;
    repeat (8) @(negedge clk);

    // BIAS_OK high for under BIAS_WAIT clocks must not start a search
    foreach (short_widths[k]) begin
      bias_ok = 1'b1;
      repeat (short_widths[k]) @(negedge clk);
      bias_ok = 1'b0;
      repeat (6) @(negedge clk);
      check_abandoned($sformatf("%s, then high for %0d clocks", name, short_widths[k]));
    end
    if (trials != earlier)
      fail($sformatf("%s: %0d comparator clocks while BIAS_OK was low", name, trials - earlier));

    bias_ok = 1'b1;
    rose = $realtime;
    trials = 0;
    wait_trials(1);
    if (trials > 0 && trial_rose - rose < BIAS_WAIT * PERIOD)
      fail($sformatf("%s: first trial %0.1f ns after BIAS_OK rose, under %0d clocks", name, trial_rose - rose, BIAS_WAIT));
    wait_done(rose, clocks);
    check_result(name, second, clocks, 1'b0);
  endtask

  // RST_N asserted PHASE after a rising clock edge, AFTER trials into the search
  task automatic reset_in_search(input int first, input int second, input int after, input realtime phase);
    string name = $sformatf("RST_N low after %0d trials, %0.1f ns after the clock", after, phase);
    int clocks;
    start_search(first);
    if (after > 6) wait_done(released, clocks);
    else wait_trials(after);

    @(posedge clk);
    #(phase);
    rst_n = 1'b0;
    target = second;
    #1;
    check_abandoned(name);
    repeat (2) @(negedge clk);
    trials = 0;
    rst_n = 1'b1;
    released = $realtime;
    wait_done(released, clocks);
    check_result(name, second, clocks, 1'b1);
  endtask

  initial begin
    // the model alone, before it judges the RTL
    for (int aim = -3; aim <= 66; aim++)
      if (ideal_code(aim) != clamp_code(aim))
        fail($sformatf("loop model: target %0d gives ideal code %0d", aim, ideal_code(aim)));

    #10;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;

    sweep();

    bias_drop(20, 45, 1);
    bias_drop(50, 13, 3);
    bias_drop(7, 60, 5);
    bias_drop(33, 31, 6);
    bias_drop(0, 63, 7);

    reset_in_search(20, 45, 2, 0ns);
    reset_in_search(41, 22, 4, 30ns);
    reset_in_search(63, 1, 5, 50ns);
    reset_in_search(12, 52, 7, 77ns);

    start_search(45);
    begin
      int clocks;
      wait_done(released, clocks);
      check_result("long hold", 45, clocks, 1'b1);
      check_hold("long hold", 1000);
    end

    $display("cal_clocks = %0d", worst_clocks);
    $display("searches = %0d", searches);
    $display("failures = %0d", failures);
    $display("cal_sar_tb: end");
    $finish;
  end

  initial begin
    #20ms;
    $display("cal_sar_tb: watchdog expired");
    $finish;
  end

endmodule
