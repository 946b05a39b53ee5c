// Behavioural replica loop for the cal_sar testbenches
`timescale 1ns / 1ps

package replica_model;

  // replica and reference
  localparam real VCC = 1.2;
  localparam real R_C = 500.0;
  localparam real I_MID = 500e-6;
  localparam real LSB = 2.5e-6;

  // The DAC's own bit errors, in LSB. They keep it monotonic and every code within
  // 0.4 LSB of its ideal current, so the search still ends at the target.
  function automatic real weight_error(input int b);
    case (b)
      0: return 0.05;
      1: return -0.08;
      2: return 0.10;
      3: return -0.12;
      4: return 0.15;
      default: return -0.20;
    endcase
  endfunction

  function automatic real replica_current(input logic [5:0] trial);
    real current;
    current = I_MID - 32.0 * LSB;
    for (int b = 0; b < 6; b++)
      if (trial[b]) current += (2.0 ** b + weight_error(b)) * LSB;
    return current;
  endfunction

  // The threshold sits half an LSB above mid-scale, as R_REF's 63 ohm trim puts it, and
  // the comparator's offset moves it by whole LSBs so that the search ends at target.
  function automatic real offset_volts(input int target);
    return R_C * LSB * (target - 32);
  endfunction

  // cmp is high, keeping the bit, while the replica draws less than the threshold
  function automatic logic decision(input logic [5:0] trial, input int target);
    real v_rep, v_ref;
    v_rep = VCC - R_C * replica_current(trial);
    v_ref = VCC - R_C * (I_MID + 0.5 * LSB);
    return v_rep + offset_volts(target) > v_ref;
  endfunction

endpackage


module replica_loop #(
  parameter realtime SETTLE = 60ns,
  parameter realtime DECIDE = 15ns
) (
  input  logic [5:0] code,
  input  logic       cmp_clk,
  input  int         target,
  output logic       cmp
);

  import replica_model::*;

  // DAC and replica settle within SETTLE of a new code
  logic [5:0] settled;

  always @(code) settled <= #(SETTLE) code;

  // StrongARM with its SR latch: decides on the rising clock and holds until the next.
  // It powers up unknown, so a read before the first decision is an X.
  initial cmp = 1'bx;

  always @(posedge cmp_clk)
    if (^settled === 1'bx) cmp <= #(DECIDE) 1'bx;
    else cmp <= #(DECIDE) decision(settled, target);

endmodule
