`timescale 1ns / 1ps

// Three settling DAC copies with latched behavioural comparators, for the sequencer's benches
module settling_dac #(
  parameter int BITS = 10
) (
  input  logic            clk,
  input  logic            smp,
  input  logic            ready,
  input  logic [BITS:0]   dp,
  input  logic [BITS:0]   dn,
  input  logic [BITS-2:0] rhp,
  input  logic [BITS-2:0] rhn,
  input  logic [BITS-2:0] rlp,
  input  logic [BITS-2:0] rln,
  output logic            c_hi,
  output logic            c_mid,
  output logic            c_lo
);

  // set by the bench through the instance
  real tau_ns = 0.1;
  real x_h = 0.0;                       // differential input in h
  real offset_h [3] = '{0.0, 0.0, 0.0}; // comparator offsets referred to the input, in h
  int  wrong_decisions = 0;             // decisions that a settled DAC would have made otherwise

  real start_h [3], target_h [3];
  real changed_at = 0.0;

  function automatic int ones(input logic [BITS-2:0] code);
    int total = 0;
    for (int k = 0; k < BITS - 1; k++) if (code[k]) total += 1 << k;
    return total;
  endfunction

  function automatic real main_h();
    int p = int'(dp[BITS:1]) + int'(dp[0]);
    int n = int'(dn[BITS:1]) + int'(dn[0]);
    return real'(p - n);
  endfunction

  function automatic real seen(input int copy, input real at);
    return target_h[copy] + (start_h[copy] - target_h[copy]) * $exp(-(at - changed_at) / tau_ns);
  endfunction

  // a code change starts a new settling from wherever each copy stood
  always @(dp or dn or rhp or rhn or rlp or rln or smp) begin
    real now;
    now = $realtime;
    for (int copy = 0; copy < 3; copy++) start_h[copy] = smp ? x_h : seen(copy, now);
    target_h[0] = main_h() + ones(rhp) + ones(rhn);
    target_h[1] = main_h();
    target_h[2] = main_h() - ones(rlp) - ones(rln);
    if (smp) for (int copy = 0; copy < 3; copy++) target_h[copy] = x_h;
    changed_at = now;
  end

  // latches decide on the falling edge and hold
  always @(negedge clk) begin
    real now;
    now = $realtime;
    c_hi  <= (x_h > seen(0, now) + offset_h[0]);
    c_mid <= (x_h > seen(1, now) + offset_h[1]);
    c_lo  <= (x_h > seen(2, now) + offset_h[2]);
    if (!smp && ready)
      for (int copy = 0; copy < 3; copy++)
        if ((x_h > seen(copy, now)) != (x_h > target_h[copy])) wrong_decisions++;
  end

endmodule
