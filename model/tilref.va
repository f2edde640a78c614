// tilref: output currents against temperature, supply, trim code, enables and pd
`include "disciplines.vams"
`include "constants.vams"

module tilref_model(vdd, vss, pd, trim0, trim1, trim2, trim3, trim4, trim5, en1, en2, en3,
                    isrc, isnk, isrc1, isnk1, isrc2, isnk2, isrc3, isnk3);
    inout vdd, vss, isrc, isnk, isrc1, isnk1, isrc2, isnk2, isrc3, isnk3;
    input pd, trim0, trim1, trim2, trim3, trim4, trim5, en1, en2, en3;
    electrical vdd, vss, pd, trim0, trim1, trim2, trim3, trim4, trim5, en1, en2, en3;
    electrical isrc, isnk, isrc1, isnk1, isrc2, isnk2, isrc3, isnk3;

    // law current at 27 C, 1.8 V and code e0
    parameter real i27 = 5e-6 from (0:inf);

    // each output against the law current
    parameter real ratio_isnk = 2.0 from (0:inf);
    parameter real ratio_isrc = 2.0 from (0:inf);
    parameter real ratio_isnk1 = 2.0 from (0:inf);
    parameter real ratio_isrc1 = 2.0 from (0:inf);
    parameter real ratio_isnk2 = 2.0 from (0:inf);
    parameter real ratio_isrc2 = 2.0 from (0:inf);
    parameter real ratio_isnk3 = 2.0 from (0:inf);
    parameter real ratio_isrc3 = 2.0 from (0:inf);

    // temperature terms, dT = T - 27 C
    parameter real a = 0.0;
    parameter real b = 0.0;
    parameter real c = 0.0;

    // supply terms, per volt from 1.8 V, each output through its own mirrors
    parameter real g_isnk = 0.0;
    parameter real g_isrc = 0.0;
    parameter real g_isnk1 = 0.0;
    parameter real g_isrc1 = 0.0;
    parameter real g_isnk2 = 0.0;
    parameter real g_isrc2 = 0.0;
    parameter real g_isnk3 = 0.0;
    parameter real g_isrc3 = 0.0;

    // trim law (trim_a + e)/(trim_a + e0), e = trim XOR 100000
    parameter real trim_a = 40.0 from (0:inf);
    parameter real e0 = 32.0 from [0:63];

    // supply draw besides the outputs, as shares of the law current
    // A disabled branch steers its sourced copy into its own sunk copy, so it draws
    // dump_share from vdd on top of the draw with every branch enabled.
    parameter real supply_share = 4.0 from [0:inf);
    parameter real dump_share = 2.0 from [0:inf);

    // pin thresholds at half the supply, with a smooth edge this wide
    parameter real pin_edge = 0.02 from (0:inf);

    // output knees: EKV forward less reverse current of a device that pinches off
    // pinch (V) from the rail, with a bend knee (V) wide. They hold at the temperature
    // they were fitted at.
    parameter real knee_isnk = 0.03 from (0:inf);
    parameter real knee_isrc = 0.03 from (0:inf);
    parameter real knee_isnk1 = 0.03 from (0:inf);
    parameter real knee_isrc1 = 0.03 from (0:inf);
    parameter real knee_isnk2 = 0.03 from (0:inf);
    parameter real knee_isrc2 = 0.03 from (0:inf);
    parameter real knee_isnk3 = 0.03 from (0:inf);
    parameter real knee_isrc3 = 0.03 from (0:inf);
    parameter real pinch_isnk = 0.1 from [-1:1];
    parameter real pinch_isrc = 0.1 from [-1:1];
    parameter real pinch_isnk1 = 0.1 from [-1:1];
    parameter real pinch_isrc1 = 0.1 from [-1:1];
    parameter real pinch_isnk2 = 0.1 from [-1:1];
    parameter real pinch_isrc2 = 0.1 from [-1:1];
    parameter real pinch_isnk3 = 0.1 from [-1:1];
    parameter real pinch_isrc3 = 0.1 from [-1:1];

    real half, dt, code, on, on1, on2, on3, law, supply;

    analog function real high;
        input v, threshold, width;
        real v, threshold, width;
        high = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    // ln(1 + exp(u))^2, written so that exp never overflows
    analog function real spread;
        input u;
        real u, softplus;
        begin
            softplus = max(u, 0.0) + ln(1.0 + exp(-abs(u)));
            spread = softplus * softplus;
        end
    endfunction

    // share of its current that an output keeps at this headroom
    analog function real held;
        input headroom, knee, pinch;
        real headroom, knee, pinch;
        held = 1.0 - spread(0.5 * (pinch - headroom) / knee) / spread(0.5 * pinch / knee);
    endfunction

    analog begin
        half = 0.5 * V(vdd, vss);
        dt = $temperature - `P_CELSIUS0 - 27.0;

        code = 32.0 * (1.0 - high(V(trim5, vss), half, pin_edge))
             + 16.0 * high(V(trim4, vss), half, pin_edge)
             + 8.0 * high(V(trim3, vss), half, pin_edge)
             + 4.0 * high(V(trim2, vss), half, pin_edge)
             + 2.0 * high(V(trim1, vss), half, pin_edge)
             + high(V(trim0, vss), half, pin_edge);
        on = 1.0 - high(V(pd, vss), half, pin_edge);
        on1 = on * high(V(en1, vss), half, pin_edge);
        on2 = on * high(V(en2, vss), half, pin_edge);
        on3 = on * high(V(en3, vss), half, pin_edge);

        supply = V(vdd, vss) - 1.8;
        law = i27 * (1.0 + a * dt + b * dt * dt + c * dt * dt * dt)
            * (trim_a + code) / (trim_a + e0);

        // main outputs
        I(isnk, vss) <+ law * on * ratio_isnk * (1.0 + g_isnk * supply)
            * held(V(isnk, vss), knee_isnk, pinch_isnk);
        I(vdd, isrc) <+ law * on * ratio_isrc * (1.0 + g_isrc * supply)
            * held(V(vdd, isrc), knee_isrc, pinch_isrc);

        // branches
        I(isnk1, vss) <+ law * on1 * ratio_isnk1 * (1.0 + g_isnk1 * supply)
            * held(V(isnk1, vss), knee_isnk1, pinch_isnk1);
        I(vdd, isrc1) <+ law * on1 * ratio_isrc1 * (1.0 + g_isrc1 * supply)
            * held(V(vdd, isrc1), knee_isrc1, pinch_isrc1);
        I(isnk2, vss) <+ law * on2 * ratio_isnk2 * (1.0 + g_isnk2 * supply)
            * held(V(isnk2, vss), knee_isnk2, pinch_isnk2);
        I(vdd, isrc2) <+ law * on2 * ratio_isrc2 * (1.0 + g_isrc2 * supply)
            * held(V(vdd, isrc2), knee_isrc2, pinch_isrc2);
        I(isnk3, vss) <+ law * on3 * ratio_isnk3 * (1.0 + g_isnk3 * supply)
            * held(V(isnk3, vss), knee_isnk3, pinch_isnk3);
        I(vdd, isrc3) <+ law * on3 * ratio_isrc3 * (1.0 + g_isrc3 * supply)
            * held(V(vdd, isrc3), knee_isrc3, pinch_isrc3);

        // supply draw
        I(vdd, vss) <+ law * (1.0 + g_isnk * supply)
                     * (supply_share * on + dump_share * ((on - on1) + (on - on2) + (on - on3)));
    end
endmodule
