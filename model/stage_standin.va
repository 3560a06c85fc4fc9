// Stand-in for the stage and trim DAC, with the ports of baysonde_stage, for the logic bench
`include "disciplines.vams"
`include "constants.vams"

module stage_standin(inp, inn, outp, outn, vdd, vss, hold, code0, code1, code2, code3, code4, code5);
    inout inp, inn, outp, outn, vdd, vss, hold, code0, code1, code2, code3, code4, code5;
    electrical inp, inn, outp, outn, vdd, vss, hold, code0, code1, code2, code3, code4, code5;
    electrical settled;

    parameter real gain = 97.0 from (0:inf);
    parameter real step = 0.28e-3 from (0:inf);
    parameter real offset = 0.0;
    parameter real tau = 1.2e-6 from (0:inf);
    parameter real cm_share = 0.57 from (0:1);
    // logic inputs pass through a tanh this wide around vdd/2
    parameter real logic_width = 10e-3 from (0:inf);

    real half, code, dac, target, supply, swing;

    analog begin
        supply = V(vdd, vss);
        half = supply / 2;

        // DAC code and the half-step unit
        code = 0.5 * (1 + tanh((V(code0, vss) - half) / logic_width))
             + 1.0 * (1 + tanh((V(code1, vss) - half) / logic_width))
             + 2.0 * (1 + tanh((V(code2, vss) - half) / logic_width))
             + 4.0 * (1 + tanh((V(code3, vss) - half) / logic_width))
             + 8.0 * (1 + tanh((V(code4, vss) - half) / logic_width))
             + 16.0 * (1 + tanh((V(code5, vss) - half) / logic_width));
        dac = (code - 31.5 - 0.25 * (1 + tanh((V(hold, vss) - half) / logic_width))) * step;

        // A higher code steers more units into outp, so it raises vod, as in the core.
        target = gain * (V(inp, inn) + offset + dac);

        // Output swing stops short of the rails. The floor keeps the first Newton step, with
        // every node at zero, from dividing by zero.
        swing = max(2 * min(cm_share, 1 - cm_share) * supply, 0.1);
        // single pole of tau on vod
        I(settled) <+ V(settled) - swing * tanh(target / swing);
        I(settled) <+ tau * ddt(V(settled));

        V(outp, vss) <+ cm_share * supply + V(settled) / 2;
        V(outn, vss) <+ cm_share * supply - V(settled) / 2;
    end
endmodule
