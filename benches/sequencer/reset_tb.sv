// =============================================================================
// reset_tb.sv  outputs known after reset with unknown inputs
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

  logic CLK   = 1'b0;
  logic RST_N;
  logic PD_L  = 1'bx;
  logic ZC_L  = 1'bx;
  wire  READY;

  always #(49.993) CLK = ~CLK;

  wake_sequencer dut (
    .CLK(CLK), .RST_N(RST_N), .PD_L(PD_L), .ZC_L(ZC_L), .READY(READY)
  );

  // ---------------------------------------------------------------------------
  // Inputs unknown or toggling in reset
  // ---------------------------------------------------------------------------

  int   seed = 1;
  logic noisy_inputs = 1'b1;

  always #(37.1) if (noisy_inputs) begin
    case ($urandom(seed) % 3)
      0: ZC_L = 1'b0;
      1: ZC_L = 1'b1;
      default: ZC_L = 1'bx;
    endcase
    PD_L = ($urandom(seed) % 2) ? 1'bx : 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Unknown outputs after reset
  // ---------------------------------------------------------------------------

  logic checking = 1'b0;
  logic ready_unknown = 1'b0;

  always @(negedge CLK)
    if (checking && (READY === 1'bx || READY === 1'bz)) ready_unknown = 1'b1;

  initial begin
    #(1.0) RST_N = 1'b0;
    #(1.0) checking = 1'b1;
    repeat (20) @(posedge CLK);
    #(13.0)  RST_N = 1'b1;

    // Known inputs from the release on, with ZC_L edges as in operation
    noisy_inputs = 1'b0;
    PD_L = 1'b0;
    ZC_L = 1'b0;
    repeat (200) begin
      #(2_000.0) ZC_L = 1'b1;
      #(3_000.0) ZC_L = 1'b0;
    end

    $display("unknown_outputs = %0d", ready_unknown);
    $finish;
  end

endmodule
