`timescale 1ns / 1ps

// Self-checking bench of sar_logic with behavioural comparators on a settling DAC
module sar_logic_tb;

  localparam int  BITS = 10;
  localparam int  FULL = 1 << BITS;
  localparam real PERIOD = 1000.0 / 24.0;

  logic clk = 1'b0;
  logic rst_n;
  logic pd = 1'b1;
  logic c_hi, c_mid, c_lo;
  logic smp, wake, valid, ready;
  logic [BITS:0]   dp, dn;
  logic [BITS-2:0] rhp, rhn, rlp, rln;
  logic [BITS-1:0] dout;

  sar_logic #(.BITS(BITS)) dut (.*);

  // the clock stops low while clk_run is low
  logic clk_run = 1'b1;
  always #(PERIOD / 2) if (clk_run || clk) clk = ~clk;

  // settling DAC and comparators
  settling_dac #(.BITS(BITS)) dac (.*);

  // checks
  int failures = 0;
  int unknown_outputs = 0;
  int conversions = 0;
  int undone = 0;

  function automatic int ideal(input real x);
    int code = $floor((x + FULL) / 2.0);
    return code < 0 ? 0 : code > FULL / 2 * 2 - 1 ? FULL - 1 : code;
  endfunction

  task automatic check_known(input string where);
    if ((^{smp, wake, valid, ready, dp, dn, rhp, rhn, rlp, rln, dout}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output %s at %0t: %b", where, $time, {smp, wake, valid, ready, dp, dn, rhp, rhn, rlp, rln, dout});
    end
  endtask

  // one conversion of x with the given tolerance in LSB; returns the miss
  task automatic convert(input real x, input int tolerance, output int miss);
    int wrong_before;
    wrong_before = 0;
    dac.x_h = x;
    do @(posedge clk); while (!(smp));
    wrong_before = dac.wrong_decisions;
    do @(posedge clk); while (!(valid));
    #1;
    miss = int'(dout) - ideal(x);
    conversions++;
    if (miss > tolerance || miss < -tolerance) begin
      failures++;
      $display("FAIL x = %0.3f h tau = %0.1f ns: dout %0d, ideal %0d", x, dac.tau_ns, dout, ideal(x));
    end
    if (dac.wrong_decisions > wrong_before && miss == 0) undone++;
  endtask

  // OFF: no sampling, no wake, every DAC code at zero
  task automatic check_off(input string where);
    if (smp || wake || ready || valid || dp || dn || rhp || rhn || rlp || rln) begin
      failures++;
      $display("FAIL %s leaves smp %b wake %b ready %b valid %b dp %b dn %b", where, smp, wake, ready, valid, dp, dn);
    end
  endtask

  // release: two synchronising edges, wake for eight cycles, then sampling
  task automatic check_wake(input string where);
    int edges, count;
    edges = 0;
    do begin
      @(posedge clk);
      #1 edges++;
    end while (!wake && edges < 10);
    count = 0;
    while (wake && count < 20) begin
      @(posedge clk);
      #1 count++;
    end
    if (edges != 3 || count != 8 || !smp || !ready) begin
      failures++;
      $display("FAIL wake-up %s: wake after %0d edges, held %0d cycles, smp %b, ready %b", where, edges, count, smp, ready);
    end
  endtask

  int miss, worst;
  real eight [8];

  initial begin
    // reset with every input unknown but pd and clk (the comparators start unknown)
    #1 rst_n = 1'b0;
    #(3 * PERIOD);
    check_known("in reset");
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 check_known("in power-down");

    check_off("reset");

    // wake-up: eight cycles with wake high, then the first sampling
    @(negedge clk);
    pd = 1'b0;
    check_wake("from reset");
    check_known("after wake");

    // the eight inputs, ideal settling
    eight = '{-0.5, 0.5, -511.5, 511.5, -767.5, -1019.0, 257.0, 1019.0};
    eight[0] = 2.0 * 511 - FULL + 2.0 - 0.5;       // 0.25 LSB below 511/512
    eight[1] = 2.0 * 512 - FULL + 0.5;             // 0.25 LSB above 511/512
    eight[2] = 2.0 * 256 - FULL + 0.5;             // 0.25 LSB above 255/256
    eight[3] = 2.0 * 768 - FULL - 0.5;             // 0.25 LSB below 767/768
    eight[4] = 2.0 * 128 - FULL + 0.5;             // 0.25 LSB above 127/128
    eight[5] = 2.0 * 2 - FULL + 1.0;               // centre of code 2
    eight[6] = 2.0 * 640 - FULL + 1.0;             // centre of code 640
    eight[7] = 2.0 * 1021 - FULL + 1.0;            // centre of code 1021
    dac.tau_ns = 0.1;
    foreach (eight[i]) convert(eight[i], 0, miss);

    // full-scale sweep, ideal settling: exact codes
    for (real x = -FULL + 0.37; x < FULL; x += 1.13) convert(x, 0, miss);

    // full-scale sweep with the tolerated DAC time constant
    dac.tau_ns = 9.9;
    worst = 0;
    for (real x = -FULL + 0.21; x < FULL; x += 1.07) begin
      convert(x, 1, miss);
      if (miss > worst) worst = miss;
      if (-miss > worst) worst = -miss;
    end
    foreach (eight[i]) convert(eight[i], 1, miss);
    if (undone == 0) begin
      failures++;
      $display("FAIL no early wrong decision was undone at tau = 9.9 ns");
    end

    // power-down mid-conversion, then wake again
    do @(posedge clk); while (!(!smp));
    pd = 1'b1;
    repeat (2) @(posedge clk);
    #1 check_known("after power-down");
    check_off("power-down");
    pd = 1'b0;
    dac.tau_ns = 0.1;
    convert(eight[7], 0, miss);
    check_known("at the end");

    // clock stopped in step 4, pd raised for 10 us and released, then the clock restarts
    dac.x_h = eight[6];
    do @(posedge clk); while (!smp);
    repeat (6) @(posedge clk);
    clk_run = 1'b0;
    #(PERIOD);
    pd = 1'b1;
    #1 check_off("pd with the clock stopped");
    #10000;
    pd = 1'b0;
    #(PERIOD / 3);
    clk_run = 1'b1;
    check_wake("after a pd with the clock stopped");
    convert(eight[6], 0, miss);

    // a pd pulse shorter than a clock period, between two edges
    do @(posedge clk); while (!smp);
    repeat (4) @(posedge clk);
    #(PERIOD / 4);
    pd = 1'b1;
    #(PERIOD / 4);
    check_off("a short pd pulse");
    pd = 1'b0;
    check_wake("after a short pd pulse");
    convert(eight[3], 0, miss);

    $display("conversions = %0d", conversions);
    $display("undone_decisions = %0d", undone);
    $display("worst_error_tau9p9_lsb = %0d", worst);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
