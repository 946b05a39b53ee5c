// Sets the bias DAC code once after reset by a successive-approximation search
// against the replica comparator. The search starts when reset is released and
// BIAS_OK has been high for fourteen clocks, and spends three clocks a bit from the
// MSB: two to settle on the trial code and one with the comparator clocked, the
// bit being kept when cmp is high. It then holds the code with CAL_DONE high,
// raises CAL_FAIL at either end of the range, and starts over from mid-scale
// whenever BIAS_OK falls.

module cal_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       cmp_clk
);

  localparam logic [5:0] CODE_RESET = 6'b100000;
  // BIAS_OK rises once the DAC carries current, and the mirror, VB and the replica
  // then take about 2 us to settle within an LSB at slow_cold, so the first trial
  // comes 1.9 us after BIAS_OK: two synchroniser clocks, this wait, one clock to set
  // the trial code and two to settle on it.
  localparam logic [3:0] BIAS_WAIT = 4'd14;
  localparam logic [1:0] SETTLE_CLOCKS = 2'd2;

  typedef enum logic [1:0] {
    WAIT,
    SETTLE,
    COMPARE,
    DONE
  } state_t;

  // Reset synchroniser, asserted asynchronously and released on the clock
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // BIAS_OK synchroniser, filled during the reset synchroniser's two clocks
  logic [1:0] bias_sync;
  logic       bias_ready;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) bias_sync <= 2'b00;
    else        bias_sync <= {bias_sync[0], bias_ok};

  assign bias_ready = bias_sync[1];

  // Search
  state_t     state;
  logic [3:0] bias_count;
  logic [1:0] settle_count;
  logic [2:0] bit_index;
  logic [5:0] code_kept;

  // cmp needs no synchroniser because the comparator's latch has held it for most of
  // a clock when it is sampled, at the edge that ends the cmp_clk pulse.
  always_comb begin
    code_kept = code;
    code_kept[bit_index] = cmp;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= WAIT;
      bias_count   <= '0;
      settle_count <= '0;
      bit_index    <= 3'd5;
      code         <= CODE_RESET;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      cmp_clk      <= 1'b0;
    end else if (!bias_ready) begin
      state        <= WAIT;
      bias_count   <= '0;
      settle_count <= '0;
      bit_index    <= 3'd5;
      code         <= CODE_RESET;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      cmp_clk      <= 1'b0;
    end else begin
      case (state)
        WAIT:
          if (bias_count == BIAS_WAIT) begin
            state     <= SETTLE;
            bit_index <= 3'd5;
            code      <= CODE_RESET;
          end else begin
            bias_count <= bias_count + 4'd1;
          end

        SETTLE:
          if (settle_count == SETTLE_CLOCKS - 2'd1) begin
            state        <= COMPARE;
            settle_count <= '0;
            cmp_clk      <= 1'b1;
          end else begin
            settle_count <= settle_count + 2'd1;
          end

        COMPARE: begin
          cmp_clk <= 1'b0;
          if (bit_index == 3'd0) begin
            state    <= DONE;
            code     <= code_kept;
            cal_done <= 1'b1;
            cal_fail <= (code_kept == 6'd0) || (code_kept == 6'd63);
          end else begin
            state     <= SETTLE;
            bit_index <= bit_index - 3'd1;
            code      <= code_kept | (6'd1 << (bit_index - 3'd1));
          end
        end

        DONE: ;
      endcase
    end

endmodule
