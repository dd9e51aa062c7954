`timescale 1ns / 1ps

// Sequencer and digital error correction of the three-comparator redundant SAR.
// Each step compares the input against Vm and Vm +- Vr at once, counts the ones among the three
// decisions and moves Vm by +-3 or +-1 times the next Vr, so a wrong early decision is undone
// later. Vm is kept in quarter LSBs (half units of h) so that the extra correction step stays exact.
// Reset and pd put it in OFF at once, with no clock, and hold every DAC code at zero. Their
// release passes two flip-flops, then an eight-cycle wake-up count runs with the top plates on vcmt
// before the first sampling; a conversion then takes BITS + 2 cycles.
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

  localparam int FULL  = 1 << BITS;          // full scale in h
  localparam int HALF  = 1 << (BITS - 1);    // mid-scale main code
  localparam int CYCLES = BITS + 2;          // two sampling cycles and BITS steps
  localparam int VMW   = BITS + 4;           // signed width of Vm in half units of h

  typedef enum logic [1:0] {OFF, WAKING, CONVERTING} state_t;

  state_t                 state;
  logic [3:0]             wake_count;
  logic [$clog2(CYCLES):0] cycle;
  logic signed [VMW-1:0]  vm2;               // 2 Vm

  // threshold step of step n, in half units of h: 2 Vr(n) = 2^(BITS+1-n)
  function automatic logic signed [VMW-1:0] step2(input int n);
    return VMW'(1) <<< (BITS + 1 - n);
  endfunction

  // count-of-ones table and saturation at +-(FULL - Vr(n+1))
  function automatic logic signed [VMW-1:0] next_vm2(input logic signed [VMW-1:0] vm,
                                                      input int n,
                                                      input logic hi, mid, lo);
    logic signed [VMW-1:0] r, moved, limit;
    logic [1:0] ones;
    ones  = 2'(hi) + 2'(mid) + 2'(lo);
    r     = step2(n + 1);
    case (ones)
      2'd3:    moved = vm + 3 * r;
      2'd2:    moved = vm + r;
      2'd1:    moved = vm - r;
      default: moved = vm - 3 * r;
    endcase
    limit = 2 * VMW'(FULL) - r;
    if (moved > limit)       return limit;
    else if (moved < -limit) return -limit;
    else                     return moved;
  endfunction

  function automatic logic signed [VMW-1:0] p_of(input logic signed [VMW-1:0] vm);
    logic signed [VMW-1:0] v;
    v = vm >>> 1;                              // Vm in h, exact before the correction step
    return VMW'(HALF) + ((v + 1) >>> 1);      // HALF + ceil(v/2)
  endfunction

  function automatic logic signed [VMW-1:0] n_of(input logic signed [VMW-1:0] vm);
    logic signed [VMW-1:0] v;
    v = vm >>> 1;
    return VMW'(HALF) - (v >>> 1);            // HALF - floor(v/2)
  endfunction

  // dp[BITS:1] is the binary code, dp[0] the unit dummy that is on only at full scale
  function automatic logic [BITS:0] driver_code(input logic signed [VMW-1:0] code);
    if (code >= VMW'(FULL)) return {{BITS{1'b1}}, 1'b1};
    else                    return {code[BITS-1:0], 1'b0};
  endfunction

  // remainder one-hot codes of step n
  function automatic logic [BITS-2:0] flip(input int n);
    if (n >= 1 && n < BITS) return (BITS-1)'(1) << (BITS - 1 - n);
    else if (n == BITS)     return (BITS-1)'(1);
    else                    return '0;
  endfunction

  logic signed [VMW-1:0] vm2_next;
  logic [BITS:0]         dp_next, dn_next;
  int                    step_now;             // step whose decisions are on the comparators
  logic signed [VMW+1:0] result;

  assign step_now = int'(cycle) - 1;
  assign vm2_next = next_vm2(vm2, step_now, c_hi, c_mid, c_lo);
  assign dp_next  = driver_code(p_of(vm2_next));
  assign dn_next  = driver_code(n_of(vm2_next));
  assign result   = (VMW+2)'(vm2_next) + (VMW+2)'(2 * FULL);

  // pd acts at once, like rst_n, because the clock may be stopped while the macro sleeps
  logic on_n;
  logic [1:0] release_sync;

  assign on_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge on_n) begin
    if (!on_n) release_sync <= '0;
    else       release_sync <= {release_sync[0], 1'b1};
  end

  always_ff @(posedge clk or negedge on_n) begin
    if (!on_n) begin
      state       <= OFF;
      wake_count  <= '0;
      cycle       <= '0;
      vm2         <= '0;
      smp         <= 1'b0;
      wake        <= 1'b0;
      ready       <= 1'b0;
      valid       <= 1'b0;
      dout        <= '0;
      dp          <= '0;
      dn          <= '0;
      {rhp, rhn, rlp, rln} <= '0;
    end else if (!release_sync[1]) begin
      state <= OFF;
    end else begin
      valid <= 1'b0;
      case (state)
        OFF: begin
          state      <= WAKING;
          wake       <= 1'b1;
          wake_count <= 4'(WAKE_CYCLES - 1);
          dp         <= driver_code(VMW'(HALF));
          dn         <= driver_code(VMW'(HALF));
        end

        WAKING: begin
          if (wake_count == 0) begin
            state <= CONVERTING;
            wake  <= 1'b0;
            ready <= 1'b1;
            smp   <= 1'b1;
            cycle <= '0;
          end else begin
            wake_count <= wake_count - 1'b1;
          end
        end

        CONVERTING: begin
          if (cycle == 0) begin
            cycle <= 1;
          end else if (cycle == 1) begin
            // end of sampling, step 1 at Vm = 0
            smp <= 1'b0;
            vm2 <= '0;
            rhp <= flip(1);
            rhn <= flip(1);
            rlp <= flip(1);
            rln <= flip(1);
            cycle <= 2;
          end else if (cycle == CYCLES - 1) begin
            // correction step decided: result, then the next sampling
            dout  <= (result < 0) ? '0 : (result >= 4 * FULL) ? '1 : BITS'(result >>> 2);
            valid <= 1'b1;
            smp   <= 1'b1;
            vm2   <= '0;
            dp    <= driver_code(VMW'(HALF));
            dn    <= driver_code(VMW'(HALF));
            {rhp, rhn, rlp, rln} <= '0;
            cycle <= '0;
          end else begin
            vm2 <= vm2_next;
            dp  <= dp_next;
            dn  <= dn_next;
            rhp <= flip(step_now + 1);
            rlp <= flip(step_now + 1);
            rhn <= (step_now + 1 == BITS) ? '0 : flip(step_now + 1);
            rln <= (step_now + 1 == BITS) ? '0 : flip(step_now + 1);
            cycle <= cycle + 1'b1;
          end
        end

        default: state <= OFF;
      endcase
    end
  end

endmodule
