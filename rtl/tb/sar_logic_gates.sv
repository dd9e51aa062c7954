`timescale 1ns / 1ps

// Stands in for sar_logic around the synthesized netlist (renamed sar_logic_gates), so the
// RTL bench runs on gates unchanged. The netlist was built with the defaults only.
module sar_logic #(
  parameter int BITS = 10,
  parameter int WAKE_CYCLES = 8
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              pd,
  input  logic              c_hi,
  input  logic              c_mid,
  input  logic              c_lo,
  output logic              smp,
  output logic              wake,
  output logic [BITS:0]     dp,
  output logic [BITS:0]     dn,
  output logic [BITS-2:0]   rhp,
  output logic [BITS-2:0]   rhn,
  output logic [BITS-2:0]   rlp,
  output logic [BITS-2:0]   rln,
  output logic [BITS-1:0]   dout,
  output logic              valid,
  output logic              ready
);

  initial if (BITS != 10 || WAKE_CYCLES != 8) $fatal(1, "the netlist has BITS = 10 and WAKE_CYCLES = 8 only");

  sar_logic_gates gates (.*);

endmodule
