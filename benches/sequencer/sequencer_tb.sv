// =============================================================================
// sequencer_tb.sv  wake-up sequencer against the loop model
// =============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real CLOCK_HALF_NS = 49.993;  // 10 MHz, not locked to the ramp
  localparam int  DISCARD       = 60;
  localparam int  SETTLED       = 16;
  localparam int  RELEASE       = 1;
  localparam int  AFTER_RESET   = DISCARD + SETTLED;
  localparam int  AFTER_LONG    = RELEASE + DISCARD + SETTLED;
  localparam int  AFTER_SHORT   = RELEASE + SETTLED;
  localparam real SHORT_NS      = 900_000.0;
  localparam real LONG_NS       = 3_000_000.0;

  logic CLK   = 1'b0;
  logic RST_N = 1'b0;
  logic PD_L  = 1'b1;
  logic ZC_L;
  logic READY;

  always #(CLOCK_HALF_NS) CLK = ~CLK;

  macro_model model (.PD_L(PD_L), .ZC_L(ZC_L));

  wake_sequencer dut (
    .CLK(CLK), .RST_N(RST_N), .PD_L(PD_L), .ZC_L(ZC_L), .READY(READY)
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int    failures = 0;
  string scenario = "power-up";
  int    edges;
  int    expected;
  bit    armed;
  bit    late_seen;
  int    ready_edge;
  int    last_unsettled;
  real   worst_ready_mv;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.3f us  %s: %s", $realtime / 1000.0, scenario, what);
  endtask

  // The model sets its error before ZC_L rises, so each edge is judged here.
  always @(posedge ZC_L) begin
    edges++;
    if (!model.in_limit) last_unsettled = edges;
    if (READY) begin
      if (!model.in_limit)
        fail($sformatf("READY high at a trip error of %0.2f mV", model.error_mv));
      if (model.error_mv > worst_ready_mv || -model.error_mv > worst_ready_mv)
        worst_ready_mv = (model.error_mv < 0.0) ? -model.error_mv : model.error_mv;
    end
    if (armed && !READY && edges > expected && !late_seen) begin
      late_seen = 1'b1;
      fail($sformatf("READY still low at edge %0d", edges));
    end
  end

  always @(posedge READY) begin
    ready_edge = edges;
    if (!model.in_limit)
      fail($sformatf("READY asserted at a trip error of %0.2f mV", model.error_mv));
    if (armed && edges < expected)
      fail($sformatf("READY asserted at edge %0d, before edge %0d", edges, expected));
  end

  always @(posedge PD_L) begin
    #0.5;
    if (READY !== 1'b0) fail("READY still high after power-down was asserted");
  end

  always @(negedge CLK)
    if (RST_N && $isunknown(READY)) fail("READY unknown");

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // 1 us before the next ramp, as in the wakeup bench
  task automatic wait_low_dwell();
    @(model.fall);
    #(model.FALL_NS + model.dwell_ns - 1000.0);
    @(posedge CLK);
    #1.0;
  endtask

  task automatic wait_high_dwell();
    @(posedge model.vin_high);
    #(model.rise_ns / 3.0 + model.dwell_ns / 2.0);
    @(posedge CLK);
    #1.0;
  endtask

  task automatic arm(input string name, input int count);
    scenario       = name;
    edges          = 0;
    expected       = count;
    armed          = 1'b1;
    late_seen      = 1'b0;
    ready_edge     = 0;
    last_unsettled = 0;
    worst_ready_mv = 0.0;
  endtask

  task automatic run_edges(input int count);
    repeat (count) @(posedge ZC_L);
  endtask

  task automatic finish_scenario();
    if (ready_edge == 0) fail("READY never asserted");
    $display("%-34s READY at edge %3d (rule %3d), settled from edge %3d, worst %6.2f mV while READY",
             scenario, ready_edge, expected, last_unsettled + 1, worst_ready_mv);
    armed = 1'b0;
  endtask

  task automatic wake(input bit vin_high);
    if (vin_high) wait_high_dwell();
    else          wait_low_dwell();
    PD_L = 1'b0;
  endtask

  // Macro and sequencer start together: power-down and reset held, VBIAS at a
  // rail, then reset and power-down released in the low dwell.
  task automatic start(input string name, input string corner, input real slope,
                       input bit vdd);
    @(posedge CLK) #1.0;
    PD_L  = 1'b1;
    RST_N = 1'b0;
    #20_000.0;
    model.configure(corner, slope);
    model.start_from_rail(vdd);
    model.set_drift(vdd ? 1.0 : -1.0);
    @(model.fall);
    RST_N = 1'b1;
    wake(1'b0);
    arm(name, AFTER_LONG);
  endtask

  task automatic power_down(input string name, input real length_ns,
                            input bit vin_high, input int count);
    @(posedge CLK) #1.0;
    PD_L = 1'b1;
    #(length_ns);
    wake(vin_high);
    arm(name, count);
  endtask

  task automatic reset_pulse(input string name);
    wait_low_dwell();
    RST_N = 1'b0;
    repeat (5) @(posedge CLK);
    #1.0 RST_N = 1'b1;
    arm(name, AFTER_RESET);
  endtask

  // ---------------------------------------------------------------------------
  // Scenarios
  // ---------------------------------------------------------------------------

  string corners [3] = '{"slow", "typical", "fast"};

  initial begin
    // Start-up from either VBIAS rail, 1 V/us
    foreach (corners[i]) begin
      start($sformatf("start %s VDD 1 V/us", corners[i]), corners[i], 1.0, 1'b1);
      run_edges(AFTER_RESET + 10);
      finish_scenario();
      start($sformatf("start %s VSS 1 V/us", corners[i]), corners[i], 1.0, 1'b0);
      run_edges(AFTER_RESET + 10);
      finish_scenario();
    end

    // Short and long power-down after READY, 0.5 V/us
    foreach (corners[i]) begin
      start($sformatf("start %s VDD 0.5 V/us", corners[i]), corners[i], 0.5, 1'b1);
      run_edges(AFTER_RESET + 10);
      finish_scenario();
      power_down($sformatf("short %s, VIN low", corners[i]), SHORT_NS, 1'b0, AFTER_SHORT);
      run_edges(AFTER_SHORT + 10);
      finish_scenario();
      power_down($sformatf("short %s, VIN high", corners[i]), SHORT_NS, 1'b1, AFTER_SHORT);
      run_edges(AFTER_SHORT + 10);
      finish_scenario();
      power_down($sformatf("long %s, VIN low", corners[i]), LONG_NS, 1'b0, AFTER_LONG);
      run_edges(AFTER_LONG + 10);
      finish_scenario();
      power_down($sformatf("long %s, VIN high", corners[i]), LONG_NS, 1'b1, AFTER_LONG);
      run_edges(AFTER_LONG + 10);
      finish_scenario();
    end
    start("start fast VSS 0.5 V/us", "fast", 0.5, 1'b0);
    run_edges(AFTER_RESET + 10);
    finish_scenario();
    power_down("short fast, drift to VSS", SHORT_NS, 1'b0, AFTER_SHORT);
    run_edges(AFTER_SHORT + 10);
    finish_scenario();

    // Reset in the middle of a count
    start("start slow VDD, reset at edge 30", "slow", 1.0, 1'b1);
    run_edges(30);
    reset_pulse("reset during the discard");
    run_edges(AFTER_RESET + 10);
    finish_scenario();
    start("start typical VDD, reset at edge 68", "typical", 1.0, 1'b1);
    run_edges(68);
    reset_pulse("reset during the settled count");
    run_edges(AFTER_RESET + 10);
    finish_scenario();

    // Power-down in the middle of a count
    start("start slow VDD, power-down at 30", "slow", 1.0, 1'b1);
    run_edges(30);
    power_down("power-down during the discard", 100_000.0, 1'b0, AFTER_LONG);
    run_edges(AFTER_LONG + 10);
    finish_scenario();
    start("start slow VDD, power-down at 30", "slow", 1.0, 1'b1);
    run_edges(30);
    power_down("same, released with VIN high", 100_000.0, 1'b1, AFTER_LONG);
    run_edges(AFTER_LONG + 10);
    finish_scenario();
    start("start typical VDD, power-down at 68", "typical", 1.0, 1'b1);
    run_edges(68);
    power_down("power-down during the count", 100_000.0, 1'b0, AFTER_SHORT);
    run_edges(AFTER_SHORT + 10);
    finish_scenario();

    $display("failures = %0d", failures);
    $finish;
  end

  // A scenario that never ends is a failure too.
  initial begin
    #400_000_000.0;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
