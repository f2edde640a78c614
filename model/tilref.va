// tilref: output currents against temperature, supply, trim code and pd
`include "disciplines.vams"
`include "constants.vams"

module tilref_model(vdd, vss, pd, trim0, trim1, trim2, trim3, trim4, trim5, isrc, isnk);
    inout vdd, vss, isrc, isnk;
    input pd, trim0, trim1, trim2, trim3, trim4, trim5;
    electrical vdd, vss, pd, trim0, trim1, trim2, trim3, trim4, trim5, isrc, isnk;

    // outputs at 27 C, 1.8 V and code e0
    parameter real i27_sink = 10e-6 from (0:inf);
    parameter real i27_source = 10e-6 from (0:inf);

    // temperature terms, dT = T - 27 C
    parameter real a = 0.0;
    parameter real b = 0.0;
    parameter real c = 0.0;

    // supply term, per volt from 1.8 V
    parameter real g = 0.0;

    // trim law (trim_a + e)/(trim_a + e0), e = trim XOR 100000
    parameter real trim_a = 40.0 from (0:inf);
    parameter real e0 = 32.0 from [0:63];

    // supply draw besides the outputs, as a share of the sink current
    parameter real supply_share = 2.0 from [0:inf);

    // pin thresholds at half the supply, with a smooth edge this wide
    parameter real pin_edge = 0.02 from (0:inf);

    // output knee: the current falls to zero over the last few tens of mV
    parameter real knee = 0.05 from (0:inf);

    real half, dt, code, on, law, curve, supply, sink, source;

    analog function real high;
        input v, threshold, width;
        real v, threshold, width;
        high = 0.5 * (1.0 + tanh((v - threshold) / width));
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

        law = (trim_a + code) / (trim_a + e0);
        curve = 1.0 + a * dt + b * dt * dt + c * dt * dt * dt;
        supply = 1.0 + g * (V(vdd, vss) - 1.8);

        sink = i27_sink * curve * supply * law * on;
        source = i27_source * curve * supply * law * on;

        I(isnk, vss) <+ sink * tanh(V(isnk, vss) / knee);
        I(vdd, isrc) <+ source * tanh(V(vdd, isrc) / knee);
        I(vdd, vss) <+ supply_share * sink;
    end
endmodule
