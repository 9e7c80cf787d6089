// =============================================================================
// macro_model.sv  cycle model of the lookahead loop for logic benches
// =============================================================================
// Not synthesised. The trip error follows the loop recurrence of the
// architecture, section 4: e(n+1) = g e(n) + residue, g = 1 - 2 S / S_crit,
// with the pump correction per cycle limited and the error clipped where the
// trip can go no later or earlier. The state is the offset of VBIAS from its
// settled value in mV.

`timescale 1ns / 1ps

module macro_model (
  input  logic PD_L,
  output logic ZC_L
);

  // ---------------------------------------------------------------------------
  // Bench waveform (architecture, section 6)
  // ---------------------------------------------------------------------------

  localparam real PERIOD_NS  = 10000.0;  // 100 kHz
  localparam real FALL_NS    = 100.0;
  localparam real VLOW_MV    = 200.0;
  localparam real VHIGH_MV   = 1700.0;
  localparam real VREF_MV    = 1200.0;
  localparam real RESET_NS   = 90.0;     // ZC falls 88 to 94 ns into the fall (design notes, 1.4)
  localparam real WAKE_NS    = 150.0;    // assumed delay of the false trip at release

  // ---------------------------------------------------------------------------
  // Loop figures
  // ---------------------------------------------------------------------------

  localparam real TRAVEL_VDD_MV = 700.0;  // VBIAS travel from VDD (architecture, section 4)
  localparam real TRAVEL_VSS_MV = -400.0; // from the clamp's 1 uA point (architecture, section 4)
  localparam real DRIFT_MV_MS   = 10.0;   // held VBIAS over 1 ms at 70 C (architecture, section 5)
  localparam real RESIDUE_MV    = 4.0;    // settled error budget at 0.5 V/us (architecture, section 5)
  localparam real SLOPE_N       = 1.3;    // weak-inversion slope factor, assumed
  localparam real LIMIT_MV      = 12.0;

  // Largest VBIAS step of one pump phase. 14 mV puts the slow corner from
  // VDD within 12 mV from cycle 51, near the 52 of the start-up bench.
  localparam real STEP_MV       = 14.0;

  real slope;        // V/us, also mV/ns
  real s_crit;       // V/us
  real tau_ns;
  real vt_mv;
  real settled_mv;   // signed residue error, on the side of the start
  real drift_sign;
  real vbias_mv;

  real error_mv;
  bit  in_limit;
  real released_at;
  real pd_since;
  bit  vin_high;
  event rise;
  event fall;

  initial begin
    ZC_L       = 1'b0;
    vin_high   = 1'b0;
    in_limit   = 1'b0;
    error_mv   = VHIGH_MV - VREF_MV;
    drift_sign = 1.0;
    pd_since   = -1.0e9;
    released_at = -1.0e9;
    configure("typical", 0.5);
    start_from_rail(1);
  end

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  // S_crit and tau at each corner (architecture, section 4)
  task automatic configure(input string corner, input real slope_vus);
    slope = slope_vus;
    if (corner == "slow") begin
      s_crit = 1.35; tau_ns = 731.0; vt_mv = 23.54;
    end else if (corner == "fast") begin
      s_crit = 4.1;  tau_ns = 305.0; vt_mv = 29.57;
    end else begin
      s_crit = 2.2;  tau_ns = 500.0; vt_mv = 25.85;
    end
  endtask

  task automatic start_from_rail(input bit vdd);
    vbias_mv   = vdd ? TRAVEL_VDD_MV : TRAVEL_VSS_MV;
    settled_mv = vdd ? RESIDUE_MV : -RESIDUE_MV;
  endtask

  task automatic set_drift(input real sign);
    drift_sign = sign;
  endtask

  // ---------------------------------------------------------------------------
  // Loop equations
  // ---------------------------------------------------------------------------

  function automatic real error_scale();
    return slope * tau_ns / (SLOPE_N * vt_mv);
  endfunction

  // Below 0.5 V/us the OTA stays in its linear range, which halves the gain.
  function automatic real gain_share();
    real share = 2.0 * slope / s_crit;
    return (slope < 0.5) ? share / 2.0 : share;
  endfunction

  // A floor-only trip comes no later than the ramp top, and a zero-delay trip
  // comes where VIN crosses VPRED = VREF - S tau.
  function automatic real trip_error();
    real e = error_scale() * vbias_mv;
    if (e > VHIGH_MV - VREF_MV) e = VHIGH_MV - VREF_MV;
    if (e < -slope * tau_ns)    e = -slope * tau_ns;
    return e;
  endfunction

  task automatic pump(input real sampled_mv);
    real step = gain_share() / error_scale() * (sampled_mv - settled_mv);
    if (step >  STEP_MV) step =  STEP_MV;
    if (step < -STEP_MV) step = -STEP_MV;
    vbias_mv = vbias_mv - step;
  endtask

  // ---------------------------------------------------------------------------
  // VIN
  // ---------------------------------------------------------------------------

  real rise_ns;
  real dwell_ns;

  // The first ramp starts after 1 ns, so every process waits for it.
  initial begin
    #1.0;
    forever begin
      rise_ns  = (VHIGH_MV - VLOW_MV) / slope;
      dwell_ns = (PERIOD_NS - rise_ns - FALL_NS) / 2.0;
      -> rise;
      #((VREF_MV - VLOW_MV) / slope) vin_high = 1'b1;
      #(rise_ns - (VREF_MV - VLOW_MV) / slope + dwell_ns);
      -> fall;
      #(FALL_NS / 3.0) vin_high = 1'b0;
      #(FALL_NS * 2.0 / 3.0 + dwell_ns);
    end
  end

  // ---------------------------------------------------------------------------
  // Comparator and pump
  // ---------------------------------------------------------------------------

  always @(posedge PD_L) begin
    pd_since = $realtime;
    ZC_L     = 1'b0;
  end

  always @(fall) if (ZC_L) #(RESET_NS) ZC_L = 1'b0;

  // A cycle trips if the comparator was awake at the crossing and power-down
  // was not asserted since the ramp began.
  always begin
    real e;
    real start;
    @(rise);
    start = $realtime;
    e = trip_error();
    #((VREF_MV + e - VLOW_MV) / slope);
    if (!PD_L && !ZC_L && pd_since < start && $realtime - released_at > WAKE_NS) begin
      error_mv   = e;
      in_limit   = (e <= LIMIT_MV) && (e >= -LIMIT_MV);
      ZC_L       = 1'b1;
      pump(e);
    end
  end

  // Release while VIN is high: ZC rises without a crossing and the sampler
  // takes VIN minus VREF (design review, finding 16).
  always @(negedge PD_L) begin
    released_at = $realtime;
    vbias_mv = vbias_mv + drift_sign * DRIFT_MV_MS * (released_at - pd_since) / 1.0e6;
    if (vbias_mv > TRAVEL_VDD_MV) vbias_mv = TRAVEL_VDD_MV;
    if (vbias_mv < TRAVEL_VSS_MV) vbias_mv = TRAVEL_VSS_MV;
    if (vin_high) begin
      #(WAKE_NS);
      if (vin_high && !PD_L) begin
        error_mv   = VHIGH_MV - VREF_MV;
        in_limit   = 1'b0;
        ZC_L       = 1'b1;
        pump(error_mv);
      end
    end
  end

endmodule
