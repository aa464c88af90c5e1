// ==============================================================================
// lysca_stage_model.sv : real-number model of the Lysca stage
// ==============================================================================
// Equations follow "Precision Hybrid Pipelined ADC", sections 2.3.1 (coarse
// overshoot, Eq. 2.14 and 2.15) and 2.4 (CLS fine phase, Eq. 2.29 to 2.43).

module lysca_stage_model (
    input  logic        convert,

    // input around the sampling instant, each side: value, slope, curvature
    input  real         vinp,
    input  real         vinp_slope,
    input  real         vinp_curve,
    input  real         vinn,
    input  real         vinn_slope,
    input  real         vinn_curve,

    // supplies and references
    input  real         vdd,
    input  real         vref,

    // sampler
    input  real         track_level_low,
    input  real         track_level_mid,
    input  real         track_level_high,
    input  real         track_delay_low,
    input  real         track_delay_mid,
    input  real         track_delay_high,

    // sub-ADC
    input  real         threshold_0,
    input  real         threshold_1,
    input  real         threshold_2,
    input  real         threshold_3,
    input  real         threshold_4,
    input  real         threshold_5,
    input  real         strobe_skew,

    // capacitors, in farads
    input  real         c1,
    input  real         c2,
    input  real         c_vx,
    input  real         c_cls,
    input  real         c_ramp,

    // coarse phase
    input  real         i0_p,
    input  real         r_out_p,
    input  real         i0_n,
    input  real         r_out_n,
    input  real         zcd_delay,

    // fine phase
    input  real         opamp_gain,
    input  real         tau_closed,
    input  real         window,

    // noise
    input  real         noise_rms,
    input  logic [63:0] seed,

    output int          code,
    output real         sampled,
    output real         coarse,
    output real         residue
);

    // --------------------------------------------------------------------------
    // Helpers
    // --------------------------------------------------------------------------

    // tracking delay through the three measured levels
    function automatic real track_delay(input real level);
        real a, b, c;
        a = (level - track_level_mid) * (level - track_level_high)
            / ((track_level_low - track_level_mid) * (track_level_low - track_level_high));
        b = (level - track_level_low) * (level - track_level_high)
            / ((track_level_mid - track_level_low) * (track_level_mid - track_level_high));
        c = (level - track_level_low) * (level - track_level_mid)
            / ((track_level_high - track_level_low) * (track_level_high - track_level_mid));
        return a * track_delay_low + b * track_delay_mid + c * track_delay_high;
    endfunction

    // value of one side a time shift after the sampling instant
    function automatic real shifted(input real value, input real slope, input real curve,
                                    input real shift);
        return value + slope * shift + 0.5 * curve * shift * shift;
    endfunction

    // xorshift64 and Box-Muller, so both simulators draw the same sequence
    logic [63:0] state;
    logic        seeded = 1'b0;

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        return (real'(state[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // --------------------------------------------------------------------------
    // One conversion
    // --------------------------------------------------------------------------

    real vin_sampled, vin_strobed, ideal;
    real gain, dac, beta, gamma, loop;
    real travel, travel_p, travel_n, current_p, current_n, overshoot;
    real left, noise;
    int  decision;

    always @(posedge convert) begin
        if (!seeded) begin
            state  = (seed == 64'd0) ? 64'h9e3779b97f4a7c15 : seed;
            seeded = 1'b1;
        end

        // each plate holds its input one tracking delay before the sampling instant
        vin_sampled = shifted(vinp, vinp_slope, vinp_curve, -track_delay(vinp))
                    - shifted(vinn, vinn_slope, vinn_curve, -track_delay(vinn));

        // comparators see the input pins at the strobe
        vin_strobed = shifted(vinp, vinp_slope, vinp_curve, strobe_skew)
                    - shifted(vinn, vinn_slope, vinn_curve, strobe_skew);
        decision = -3;
        if (vin_strobed > threshold_0) decision++;
        if (vin_strobed > threshold_1) decision++;
        if (vin_strobed > threshold_2) decision++;
        if (vin_strobed > threshold_3) decision++;
        if (vin_strobed > threshold_4) decision++;
        if (vin_strobed > threshold_5) decision++;

        // ideal MDAC output by charge conservation, D/3 of the C1 plates flip
        gain  = (c1 + c2) / c2;
        dac   = c1 / c2;
        ideal = gain * vin_sampled - dac * vref * decision / 3.0;

        // coarse phase: both outputs leave their rails at I0 - v/R_O until the
        // ZCD fires, then run on for td (Eq. 2.15 on each side)
        travel    = vdd + ideal;
        travel_p  = travel * i0_p / (i0_p + i0_n);
        travel_n  = travel - travel_p;
        current_p = i0_p - travel_p / r_out_p;
        current_n = i0_n - travel_n / r_out_n;
        overshoot = zcd_delay / c_ramp * (current_p + current_n);

        // fine phase: feedback factors of C1 || C2 and of the CLS plates
        // (Eq. 2.26 and 2.29), settling of the overshoot (Eq. 2.42). c_ramp
        // holds every load of OUT in the coarse phase, the CLS plates included,
        // and tau_closed is the loop's own tau / (1 + A K).
        beta  = c2 / (c1 + c2 + c_vx);
        gamma = c_cls / c_ramp;
        loop  = opamp_gain * beta * gamma;
        left  = 1.0 / (1.0 + loop) + loop / (1.0 + loop) * $exp(-window / tau_closed);

        noise = (noise_rms > 0.0) ? gain * noise_rms * gaussian() : 0.0;

        code    = decision;
        sampled = vin_sampled;
        coarse  = ideal + overshoot;
        residue = ideal + overshoot * left + noise;
    end

endmodule
