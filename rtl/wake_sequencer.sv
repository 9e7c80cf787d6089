// =============================================================================
// wake_sequencer.sv  READY after the adaptive loop has settled
// =============================================================================

module wake_sequencer #(
  parameter int CLOCK_HZ        = 10_000_000,
  parameter int LONG_POWERDOWN  = CLOCK_HZ / 1000,  // host clocks in 1 ms
  parameter int DISCARD_EDGES   = 60,
  parameter int SETTLED_EDGES   = 16,
  parameter int RELEASE_EDGES   = 1,
  parameter int SYNC_STAGES     = 2
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic PD_L,
  input  logic ZC_L,
  output logic READY
);

  localparam int SHORT_COUNT = RELEASE_EDGES + SETTLED_EDGES;
  localparam int LONG_COUNT  = RELEASE_EDGES + DISCARD_EDGES + SETTLED_EDGES;
  localparam int COUNT_BITS  = $clog2(LONG_COUNT + 1);
  localparam int TIMER_BITS  = $clog2(LONG_POWERDOWN + 1);

  logic                  reset_n;
  logic                  zc_sync;
  logic                  zc_last;
  logic                  zc_rise;
  logic                  unsettled;
  logic                  expired;
  logic                  ready_q;
  logic [COUNT_BITS-1:0] remaining;
  logic [TIMER_BITS-1:0] timer;

  // ---------------------------------------------------------------------------
  // Reset and edge synchronisers
  // ---------------------------------------------------------------------------

  synchroniser #(.STAGES(2)) reset_sync (
    .CLK(CLK), .RST_N(RST_N), .D(1'b1), .Q(reset_n)
  );

  synchroniser #(.STAGES(SYNC_STAGES)) edge_sync (
    .CLK(CLK), .RST_N(reset_n), .D(ZC_L), .Q(zc_sync)
  );

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) zc_last <= 1'b0;
    else          zc_last <= zc_sync;

  assign zc_rise = zc_sync & ~zc_last;

  // ---------------------------------------------------------------------------
  // Power-down timer
  // ---------------------------------------------------------------------------

  assign expired = (timer == TIMER_BITS'(LONG_POWERDOWN));

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n)           timer <= '0;
    else if (!PD_L)         timer <= '0;
    else if (!expired)      timer <= timer + 1'b1;

  // ---------------------------------------------------------------------------
  // Edge count
  // ---------------------------------------------------------------------------
  // The discard stays pending through a short power-down, because the loop
  // has not settled yet. The first edge after a release is dropped, since it
  // can be the false trip of a release while VIN is high.

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      unsettled <= 1'b1;
      remaining <= COUNT_BITS'(LONG_COUNT - RELEASE_EDGES);
      ready_q   <= 1'b0;
    end else if (PD_L) begin
      ready_q   <= 1'b0;
      if (expired) unsettled <= 1'b1;
      remaining <= (unsettled || expired) ? COUNT_BITS'(LONG_COUNT)
                                          : COUNT_BITS'(SHORT_COUNT);
    end else if (zc_rise && remaining != '0) begin
      remaining <= remaining - 1'b1;
      if (remaining == COUNT_BITS'(SETTLED_EDGES + 1)) unsettled <= 1'b0;
      if (remaining == COUNT_BITS'(1))                 ready_q   <= 1'b1;
    end

  // READY falls with PD_L, not a clock later.
  assign READY = ready_q & ~PD_L;

endmodule
