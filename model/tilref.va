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

    // supply term, per volt from 1.8 V
    parameter real g = 0.0;

    // trim law (trim_a + e)/(trim_a + e0), e = trim XOR 100000
    parameter real trim_a = 40.0 from (0:inf);
    parameter real e0 = 32.0 from [0:63];

    // supply draw besides the outputs, as shares of the law current
    parameter real supply_share = 4.0 from [0:inf);
    parameter real branch_share = 0.2 from [0:inf);

    // pin thresholds at half the supply, with a smooth edge this wide
    parameter real pin_edge = 0.02 from (0:inf);

    // output knees: headroom (V) where the triode line meets the held current, and sharpness
    parameter real knee_isnk = 0.05 from (0:inf);
    parameter real knee_isrc = 0.05 from (0:inf);
    parameter real knee_isnk1 = 0.05 from (0:inf);
    parameter real knee_isrc1 = 0.05 from (0:inf);
    parameter real knee_isnk2 = 0.05 from (0:inf);
    parameter real knee_isrc2 = 0.05 from (0:inf);
    parameter real knee_isnk3 = 0.05 from (0:inf);
    parameter real knee_isrc3 = 0.05 from (0:inf);
    parameter real sharpness_isnk = 4.0 from [1:inf);
    parameter real sharpness_isrc = 4.0 from [1:inf);
    parameter real sharpness_isnk1 = 4.0 from [1:inf);
    parameter real sharpness_isrc1 = 4.0 from [1:inf);
    parameter real sharpness_isnk2 = 4.0 from [1:inf);
    parameter real sharpness_isrc2 = 4.0 from [1:inf);
    parameter real sharpness_isnk3 = 4.0 from [1:inf);
    parameter real sharpness_isrc3 = 4.0 from [1:inf);

    real half, dt, code, on, on1, on2, on3, law;

    analog function real high;
        input v, threshold, width;
        real v, threshold, width;
        high = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    // Share of the current an output keeps at this headroom: the smooth minimum of the
    // held current and the triode line through the knee. The floor under x^2 keeps pow
    // away from zero at the rail.
    analog function real held;
        input headroom, knee, sharpness;
        real headroom, knee, sharpness, x;
        begin
            x = headroom / knee;
            held = x / pow(1.0 + pow(x * x + 1e-12, 0.5 * sharpness), 1.0 / sharpness);
        end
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

        law = i27 * (1.0 + a * dt + b * dt * dt + c * dt * dt * dt)
            * (1.0 + g * (V(vdd, vss) - 1.8))
            * (trim_a + code) / (trim_a + e0);

        // main outputs
        I(isnk, vss) <+ law * on * ratio_isnk * held(V(isnk, vss), knee_isnk, sharpness_isnk);
        I(vdd, isrc) <+ law * on * ratio_isrc * held(V(vdd, isrc), knee_isrc, sharpness_isrc);

        // branches
        I(isnk1, vss) <+ law * on1 * ratio_isnk1 * held(V(isnk1, vss), knee_isnk1, sharpness_isnk1);
        I(vdd, isrc1) <+ law * on1 * ratio_isrc1 * held(V(vdd, isrc1), knee_isrc1, sharpness_isrc1);
        I(isnk2, vss) <+ law * on2 * ratio_isnk2 * held(V(isnk2, vss), knee_isnk2, sharpness_isnk2);
        I(vdd, isrc2) <+ law * on2 * ratio_isrc2 * held(V(vdd, isrc2), knee_isrc2, sharpness_isrc2);
        I(isnk3, vss) <+ law * on3 * ratio_isnk3 * held(V(isnk3, vss), knee_isnk3, sharpness_isnk3);
        I(vdd, isrc3) <+ law * on3 * ratio_isrc3 * held(V(vdd, isrc3), knee_isrc3, sharpness_isrc3);

        // supply draw
        I(vdd, vss) <+ law * (supply_share * on + branch_share * (on1 + on2 + on3));
    end
endmodule
