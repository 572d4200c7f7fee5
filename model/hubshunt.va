//------------------------------------------------------------------------------
// hubshunt.va   behavioural model of the rail clamp
//------------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// Continuous in time throughout: OpenVAF compiles cross, timer, transition,
// idtmod and absdelay but simulates them wrongly. The internal states (clk,
// sense, level, latch, hold, the driver stages and gate) are node voltages on
// a 1 pF capacitance, and sense, level and latch run from 0 (low, reset) to 1
// (high, set).

module hubshunt_model(vdd, vss);
    inout vdd, vss;
    electrical vdd, vss;
    electrical clk, sense, level, latch, hold, stage1, stage2, gate;

    //--------------------------------------------------------------------------
    // Parameters
    //--------------------------------------------------------------------------
    // Array, saturation current k * veff^alpha with DIBL, mobility loss, a soft
    // knee and impact ionisation
    parameter real array_k      = 0.5    from (0:inf);   // A/V^alpha
    parameter real array_vth    = 0.6;                    // V
    parameter real array_n      = 1.5    from (0.5:10);
    parameter real array_alpha  = 1.3    from (0.5:3);
    parameter real array_eta    = 0.0    from [0:1);      // V/V
    parameter real array_knee   = 0.5    from (0:10);     // V of knee per V of veff
    parameter real array_lambda = 0.1    from [0:10);     // 1/V
    parameter real array_theta  = 0.5    from [0:100);    // 1/V
    parameter real array_impact = 10     from [0:1e6);
    parameter real array_field  = 20     from (0:1000);   // V

    // Off current of the whole clamp with the gate at VSS, at 1.8 V and its
    // power of the rail
    parameter real off_current  = 100e-9 from [0:inf);    // A
    parameter real off_power    = 1.5    from [0:10);

    // Rail capacitance of the clamp itself
    parameter real rail_capacitance = 5e-12 from [0:inf); // F

    // Detector, clk = rail edge share plus reference current into its
    // capacitance and, while the latch is reset, the pull-up's conductance.
    // trig rises once the rail stands edge_trip above clk, plus edge_body of
    // clk for the body effect of the NMOS diode, after a lag of edge_time when
    // clk stands high.
    parameter real clk_couple   = 0.25   from [0:1);
    parameter real clk_slew     = 1e5    from (0:inf);    // V/s
    parameter real clk_linear   = 0.05   from (0:inf);    // V
    parameter real clk_reset    = 1e5    from [0:inf);    // 1/s
    parameter real edge_trip    = 1.1    from (0:inf);    // V
    parameter real edge_body    = 0.1    from (-1:1);     // V/V
    parameter real edge_time    = 1e-9   from (0:inf);    // s

    // Level detector, high above set_level on a rising rail and low again
    // set_hysteresis below it
    parameter real set_level      = 3.0    from (0:inf);  // V
    parameter real set_hysteresis = 0.1    from [0:inf);  // V

    // Latch
    parameter real set_time     = 0.2e-9 from (0:inf);    // s

    // Hold timer, its slope at 1.8 V and its power of the rail, and the share
    // of a rail edge that its capacitor to the rail passes on
    parameter real hold_slope   = 3e4    from (0:inf);    // V/s
    parameter real hold_power   = 1.0    from [0:20);
    parameter real hold_couple  = 0.2    from [0:1);
    parameter real hold_level   = 0.6    from (0:inf);    // V

    // Driver, delays from half set to 10 % and to half gate
    parameter real driver_start = 0.47e-9 from (0:inf);   // s
    parameter real driver_delay = 0.6e-9  from (0:inf);   // s

    //--------------------------------------------------------------------------
    // Fixed shapes
    //--------------------------------------------------------------------------
    // Widths of the smooth steps, narrow against every level above, and the
    // state nodes' capacitance.
    localparam real step_width = 0.05;
    localparam real hold_width = 0.02;
    localparam real clear_time = 0.2e-9;
    localparam real junction   = 0.45;
    localparam real clk_high   = 1.0;
    localparam real lag_floor  = 10e-12;
    localparam real level_time = 20e-12;
    localparam real cnode      = 1e-12;
    localparam real dead_rail  = 0.2;

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 30 * width)
                softplus = x;
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    // On-state array current, fitted from 10 mA up
    analog function real on_current;
        input gate, rail, k, vth, n, alpha, eta, knee, lambda, theta, impact, field, thermal, width;
        real gate, rail, k, vth, n, alpha, eta, knee, lambda, theta, impact, field, thermal, width;
        real veff;
        begin
            veff = softplus(gate - vth + eta * rail, 2 * n * thermal);
            on_current = k * pow(veff, alpha) / (1 + theta * veff) * tanh(rail / (knee * veff + width))
                         * (1 + lambda * rail + impact * exp(-field / max(rail, width)));
        end
    endfunction

    analog function real rise;
        input x, width;
        real x, width;
        begin
            rise = 0.5 * (1 + tanh(x / width));
        end
    endfunction

    real rail, lag, trig, high, state, set, reset, dead, clear, tau_output, tau_stage, current;

    analog begin
        rail  = V(vdd, vss);
        high  = V(level, vss);
        state = V(latch, vss);

        // Detector
        I(clk, vss) <+ cnode * (ddt(V(clk, vss)) - clk_couple * ddt(rail)
                        - clk_slew * tanh(V(vdd, clk) / clk_linear)
                        - clk_reset * (1 - state) * V(vdd, clk));
        // The lag applies only with clk high, as on a powered rail, where the
        // sink holds sense at VSS. On an unpowered rail the edge itself
        // precharges sense and trig follows the threshold within 0.2 ns.
        lag = max(edge_time * rise(V(clk, vss) - clk_high, 2 * step_width), lag_floor);
        I(sense, vss) <+ cnode * (ddt(V(sense, vss))
                          - (rise(V(vdd, clk) - edge_trip - edge_body * V(clk, vss), step_width)
                             - V(sense, vss)) / lag);
        trig = rail * V(sense, vss);

        // Level detector
        // Its own 20 ps lag keeps the hysteresis a state. The set fit
        // integrates the same lag, so set_time takes only the rest.
        I(level, vss) <+ cnode * (ddt(high)
                          - (rise(rail - set_level + set_hysteresis * high, step_width) - high)
                            / level_time);

        // Latch
        // A dead rail resets the latch, as the transistor latch powers up
        // reset, which also leaves the start point one solution. The level
        // is low because the transistor latch holds down to a 0.33 V rail.
        set   = V(sense, vss) * high;
        reset = rise(V(hold, vss) - hold_level, hold_width);
        dead  = rise(dead_rail - rail, step_width);
        I(latch, vss) <+ cnode * (ddt(state)
                          - (set * (1 - state) - (1 - set) * (reset + dead) * state
                             + 4 * state * (1 - state) * (state - 0.5)) / set_time);

        // Hold timer
        // A falling rail pulls hold below VSS until the drain junction of the
        // clear device conducts, at a fixed 0.45 V.
        clear = rise(trig - 0.6, step_width);
        I(hold, vss) <+ cnode * (ddt(V(hold, vss)) - hold_couple * ddt(rail)
                         - hold_slope * pow(max(rail, 0.01) / 1.8, hold_power)
                           * tanh(V(vdd, hold) / clk_linear)
                         + clear * V(hold, vss) / clear_time
                         - softplus(-junction - V(hold, vss), 0.5 * hold_width) / clear_time);

        // Driver
        // Each inverter switches at half rail and then slews as a first-order
        // lag. A single lag matched at half gate lifts the gate at once and
        // turns the array on too early.
        tau_output = max(driver_delay - driver_start, 1e-13) / ln(1.8);
        tau_stage  = max(0.5 * (driver_delay / ln(2) - tau_output), 1e-13);
        I(stage1, vss) <+ cnode * (ddt(V(stage1, vss))
                          - (rail * rise(state - 0.5, step_width) - V(stage1, vss)) / tau_stage);
        I(stage2, vss) <+ cnode * (ddt(V(stage2, vss))
                          - (rail * rise(V(stage1, vss) - 0.5 * rail, step_width) - V(stage2, vss)) / tau_stage);
        I(gate, vss)   <+ cnode * (ddt(V(gate, vss))
                          - (rail * rise(V(stage2, vss) - 0.5 * rail, step_width) - V(gate, vss)) / tau_output);

        // Array
        // The on-state fit does not reach the off state, so its value at a
        // grounded gate is taken off and the fitted off current put in.
        current = on_current(V(gate, vss), rail, array_k, array_vth, array_n, array_alpha,
                             array_eta, array_knee, array_lambda, array_theta, array_impact,
                             array_field, $vt, step_width)
                  - on_current(0, rail, array_k, array_vth, array_n, array_alpha, array_eta,
                               array_knee, array_lambda, array_theta, array_impact, array_field,
                               $vt, step_width)
                  + off_current * pow(max(rail, 0) / 1.8, off_power);
        I(vdd, vss) <+ current + rail_capacitance * ddt(rail);
    end
endmodule
