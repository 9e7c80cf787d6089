// =============================================================================
// synchroniser.sv  flop chain into the host clock
// =============================================================================

module synchroniser #(
  parameter int STAGES = 2
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic D,
  output logic Q
);

  logic [STAGES-1:0] chain;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) chain <= '0;
    else        chain <= {chain[STAGES-2:0], D};

  assign Q = chain[STAGES-1];

endmodule
