// ==============================================================================
// lookahead.va  continuous-time behavioural model of the macro
// ==============================================================================
// The model has no events. Every switch is a conductance weighted by a tanh of
// the OTA output, so OpenVAF and ngspice see one smooth set of equations.

`include "constants.vams"
`include "disciplines.vams"

module lookahead_model(VIN, VREF, VBIAS, ZC, VDD, VSS);
    inout VIN, VREF, VBIAS, ZC, VDD, VSS;
    electrical VIN, VREF, VBIAS, ZC, VDD, VSS;
    electrical SENSE, VPRED, OUT, SAMP, HOLD, ADVANCED;

    // --------------------------------------------------------------------------
    // Parameters
    // --------------------------------------------------------------------------
    // predictor
    parameter real c_pred    = 200e-15 from (0:inf);   // F    coupling capacitor
    parameter real r_pred    = 500e3   from (0:inf);   // Ohm  resistor on VREF
    parameter real gain      = 5       from [0:inf);   //      mirror gain
    parameter real i_std     = 20e-9   from (0:inf);   // A    standing diode current
    parameter real n_diode   = 1.3     from [1:inf);   //      diode slope factor
    parameter real c_sense   = 80e-15  from (0:inf);   // F    gate load of the diode node
    parameter real c_vpred   = 30e-15  from (0:inf);   // F    comparator gate and resistor
    parameter real v_rest    = 0.5     from (0:inf);   // V    diode node at rest
    parameter real v_clamp   = 0.05    from [0:inf);   // V    clamp level below rest
    parameter real i_clamp   = 2.5e-9  from (0:inf);   // A    clamp current at its level
    parameter real v_low     = 0       ;               // V    lowest VPRED of the copies

    // comparator
    parameter real q_sw      = 30e-15  from (0:inf);   // C    switching charge
    parameter real n_pair    = 1.4     from [1:inf);   //      input pair slope factor
    parameter real v_th      = 0.58    from (0:inf);   // V    first-stage threshold
    parameter real v_ceil    = 1.0     from (0:inf);   // V    OTA output ceiling
    parameter real v_stage   = 0.01    from (0:inf);   // V    first-stage transition width
    parameter real k_reset   = 0.5     from [0:inf);   //      share of clamp current on OUT
    parameter real r_out     = 1e3     from (0:inf);   // Ohm  output resistance of ZC

    // sampler
    parameter real c_samp    = 200e-15 from (0:inf);   // F    effective sampled capacitance
    parameter real g_on      = 1e-3    from (0:inf);   // S    switch conductance when on
    parameter real v_switch  = 0.5e-3  from (0:inf);   // V    switch drive transition width
    parameter real t_samp    = 0       ;               // s    sampling instant after the ZC edge

    // pump
    parameter real c_hold    = 20e-15  from (0:inf);   // F    pump input and HOLD wiring
    parameter real gm_pump   = 60e-9   from (0:inf);   // S    out1 transconductance near balance
    parameter real i_pump    = 20e-9   from (0:inf);   // A    largest out1 current
    parameter real k_out2    = 1       from [0:inf);   //      out2 over out1
    parameter real v_null    = 0       ;               // V    null of sampler and pump

    // bias
    parameter real c_comp    = 1.8e-12 from (0:inf);   // F    capacitance on VBIAS
    parameter real i_floor   = 24e-9   from [0:inf);   // A    floor current
    parameter real i_zero    = 100e-9  from (0:inf);   // A    adaptive tail at VSG = v_zero
    parameter real v_zero    = 0.6     from (0:inf);   // V    reference source-gate voltage
    parameter real kappa     = 0.7     from (0:1];     //      tail gate coupling
    parameter real i_limit   = 1e-6    from (0:inf);   // A    tail where the clamp starts
    parameter real k_limit   = 1.0/32  from [0:inf);   //      lifting current per excess tail
    parameter real i_soft    = 1e-9    from (0:inf);   // A    rounding of the clamp corner

    real vt, i_diode, i_clamp_now, i_tail, i_adaptive, i_lift, x_ota, i_ota_up;
    real i_ota_down, i_out_reset, w_trip, w_switch, g_samp, g_comp;
    real i_out1, i_out2;

    analog begin
        vt = $vt;

        // ----------------------------------------------------------------------
        // Predictor (thesis, section 2.3.2)
        // ----------------------------------------------------------------------
        // diode and clamp in weak inversion
        i_diode     = i_std * limexp((V(SENSE, VSS) - v_rest) / (n_diode * vt));
        i_clamp_now = i_clamp * limexp((v_rest - v_clamp - V(SENSE, VSS)) / (n_diode * vt));

        // sense node: Cpred current, standing current, diode, clamp
        I(VIN, SENSE)   <+ c_pred * ddt(V(VIN, SENSE));
        I(SENSE, VSS)   <+ c_sense * ddt(V(SENSE, VSS)) + i_diode;
        I(VDD, SENSE)   <+ i_std + i_clamp_now;

        // gain-five copies sink from VPRED, the cancel source feeds it, so
        // VPRED = VREF - gain R Cpred dVIN/dt on a settled ramp
        I(VREF, VPRED)  <+ V(VREF, VPRED) / r_pred;
        I(VPRED, VSS)   <+ gain * i_diode * tanh((V(VPRED, VSS) - v_low) / (2 * vt))
                           + c_vpred * ddt(V(VPRED, VSS));
        I(VDD, VPRED)   <+ gain * i_std;

        // ----------------------------------------------------------------------
        // Bias (thesis, sections 2.3.1 and 2.4)
        // ----------------------------------------------------------------------
        // weak-inversion tail above the floor
        i_adaptive = i_zero * limexp(kappa * (V(VDD, VBIAS) - v_zero) / vt);
        i_tail     = i_floor + i_adaptive;

        // Current-limit clamp lifts VBIAS by a share of the excess tail. Its
        // rounded corner still lifts k_limit i_soft^2 / (4 (i_limit - i_adaptive))
        // below the limit, so i_soft is kept small to hold that well under a
        // picoamp at the settled tail.
        i_lift = k_limit * 0.5 * ((i_adaptive - i_limit)
                 + sqrt((i_adaptive - i_limit) * (i_adaptive - i_limit) + i_soft * i_soft));
        I(VDD, VBIAS)   <+ i_lift + c_comp * ddt(V(VDD, VBIAS));

        // ----------------------------------------------------------------------
        // Comparator (thesis, section 2.3.1)
        // ----------------------------------------------------------------------
        // OTA output current I_tail tanh(dV / (2 n VT)) into the switching charge
        x_ota      = tanh(V(VIN, VPRED) / (2 * n_pair * vt));
        i_ota_up   = i_tail * 0.5 * (1 + x_ota) * tanh((v_ceil - V(OUT, VSS)) / (2 * vt));
        i_ota_down = i_tail * 0.5 * (1 - x_ota) * tanh(V(OUT, VSS) / (2 * vt));

        // reset path: part of the clamp current empties OUT when VIN falls
        i_out_reset = k_reset * i_clamp_now * tanh(V(OUT, VSS) / (2 * vt));

        I(VDD, OUT)     <+ i_ota_up;
        I(OUT, VSS)     <+ i_ota_down + i_out_reset + (q_sw / v_th) * ddt(V(OUT, VSS));

        // first stage and chain
        w_trip = 0.5 * (1 + tanh((V(OUT, VSS) - v_th) / v_stage));
        I(ZC, VSS)      <+ (V(ZC, VSS) - w_trip * V(VDD, VSS)) / r_out;

        // ----------------------------------------------------------------------
        // Error sampler (thesis, section 2.3.3)
        // ----------------------------------------------------------------------
        // Ssamp tracks VIN while the output is low, Scomp joins Csamp to HOLD
        // while it is high. The switch drive is far sharper than ZC, so the
        // track ends where ZC crosses half the supply and not late on its edge.
        // The sampling instant's offset from that edge is a first-order advance
        // of the tracked input, taken on its own node so that the advance puts
        // no negative capacitance on VIN.
        w_switch = 0.5 * (1 + tanh((V(OUT, VSS) - v_th) / v_switch));
        g_samp   = g_on * (1 - w_switch);
        g_comp   = g_on * w_switch;
        V(ADVANCED, VSS) <+ V(VIN, VSS) + t_samp * ddt(V(VIN, VSS));
        I(ADVANCED, SAMP) <+ g_samp * V(ADVANCED, SAMP);
        I(SAMP, VSS)    <+ c_samp * ddt(V(SAMP, VSS));
        I(SAMP, HOLD)   <+ g_comp * V(SAMP, HOLD);

        // ----------------------------------------------------------------------
        // Charge pump (thesis, section 2.3.4)
        // ----------------------------------------------------------------------
        // out1 follows VREF on HOLD, out2 copies it onto VBIAS while TRIP is high
        i_out1 = i_pump * tanh(gm_pump * (V(VREF, HOLD) + v_null) / i_pump);
        i_out2 = k_out2 * i_out1 * w_trip;
        I(VDD, HOLD)    <+ i_out1;
        I(HOLD, VSS)    <+ c_hold * ddt(V(HOLD, VSS));
        I(VDD, VBIAS)   <+ i_out2;
    end
endmodule
