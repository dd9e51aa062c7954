`timescale 1ns / 1ps

// sar_logic on the logic bench's settling DAC, printing the code of every input of a sweep
module model_codes_tb;

  localparam int  BITS = 10;
  localparam int  FULL = 1 << BITS;
  localparam real PERIOD = 1000.0 / 24.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic c_hi, c_mid, c_lo;
  logic smp, wake, valid, ready;
  logic [BITS:0]   dp, dn;
  logic [BITS-2:0] rhp, rhn, rlp, rln;
  logic [BITS-1:0] dout;

  sar_logic #(.BITS(BITS)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  real tau_ns = 9.9;
  real first = -FULL + 0.21;
  real spacing = 1.07;
  real x_h = 0.0;
  real offset_hi = 0.0, offset_mid = 0.0, offset_lo = 0.0;
  real offset_h [3] = '{0.0, 0.0, 0.0};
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

  always @(negedge clk) begin
    real now;
    now = $realtime;
    c_hi  <= (x_h > seen(0, now) + offset_h[0]);
    c_mid <= (x_h > seen(1, now) + offset_h[1]);
    c_lo  <= (x_h > seen(2, now) + offset_h[2]);
  end

  initial begin
    void'($value$plusargs("tau=%f", tau_ns));
    void'($value$plusargs("first=%f", first));
    void'($value$plusargs("spacing=%f", spacing));
    void'($value$plusargs("hi=%f", offset_hi));
    void'($value$plusargs("mid=%f", offset_mid));
    void'($value$plusargs("lo=%f", offset_lo));
    offset_h = '{offset_hi, offset_mid, offset_lo};
    #(3 * PERIOD) rst_n = 1'b1;
    for (real x = first; x < FULL; x += spacing) begin
      x_h = x;
      do @(posedge clk); while (!smp);
      do @(posedge clk); while (!valid);
      #1 $display("code %0.6f %0d", x, dout);
    end
    $finish;
  end

endmodule
