`timescale 1ns / 1ps

// d_cosim wrapper: one input vector, and the outputs in vectors of at most 32 bits, because
// ngspice's Icarus interface hangs on a wider port. The deck lists every vector MSB first, in this order.
module sar_logic_cosim (
  input  logic [5:0]  in_vec,
  output logic [13:0] out_status,
  output logic [21:0] out_main,
  output logic [17:0] out_high,
  output logic [17:0] out_low
);

  logic smp, wake, valid, ready;
  logic [10:0] dp, dn;
  logic [8:0]  rhp, rhn, rlp, rln;
  logic [9:0]  dout;

  sar_logic #(.BITS(10)) core (
    .clk   (in_vec[5]),
    .rst_n (in_vec[4]),
    .pd    (in_vec[3]),
    .c_hi  (in_vec[2]),
    .c_mid (in_vec[1]),
    .c_lo  (in_vec[0]),
    .smp, .wake, .dp, .dn, .rhp, .rhn, .rlp, .rln, .dout, .valid, .ready
  );

  assign out_status = {smp, wake, ready, valid, dout};
  assign out_main   = {dp, dn};
  assign out_high   = {rhp, rhn};
  assign out_low    = {rlp, rln};

  // conversion log for the benches: the three decisions and Vm of each step, then the result
  always @(posedge in_vec[5]) begin
    if (core.state == core.CONVERTING && core.cycle >= 2)
      $display("livtri step %0d decisions %b%b%b vm %0d time_ns %0.3f",
               core.step_now, in_vec[2], in_vec[1], in_vec[0], core.vm2 / 2, $realtime);
    if (!in_vec[3] && core.state == core.WAKING && core.wake_count == 0)
      $display("livtri sampling time_ns %0.3f", $realtime);
  end

  always @(negedge in_vec[5]) begin
    if (valid)
      $display("livtri result %0d time_ns %0.3f", dout, $realtime);
  end

endmodule
