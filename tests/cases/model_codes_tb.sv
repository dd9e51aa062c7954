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

  settling_dac #(.BITS(BITS)) dac (.*);

  real first = -FULL + 0.21;
  real spacing = 1.07;
  real offset_hi = 0.0, offset_mid = 0.0, offset_lo = 0.0;
  real tau_ns = 9.9;

  initial begin
    void'($value$plusargs("tau=%f", tau_ns));
    void'($value$plusargs("first=%f", first));
    void'($value$plusargs("spacing=%f", spacing));
    void'($value$plusargs("hi=%f", offset_hi));
    void'($value$plusargs("mid=%f", offset_mid));
    void'($value$plusargs("lo=%f", offset_lo));
    dac.tau_ns = tau_ns;
    dac.offset_h = '{offset_hi, offset_mid, offset_lo};
    #(3 * PERIOD) rst_n = 1'b1;
    for (real x = first; x < FULL; x += spacing) begin
      dac.x_h = x;
      do @(posedge clk); while (!smp);
      do @(posedge clk); while (!valid);
      #1 $display("code %0.6f %0d", x, dout);
    end
    $finish;
  end

endmodule
