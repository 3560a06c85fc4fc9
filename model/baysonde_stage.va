// Baysonde stage and trim DAC: the pair's tanh law, the fold, the load bridge, the outputs and the CMFB
`include "constants.vams"
`include "disciplines.vams"

module baysonde_stage(vdd, vss, inp, inn, outp, outn, hold, code0, code1, code2, code3, code4, code5);
    inout vdd, vss, outp, outn;
    input inp, inn, hold, code0, code1, code2, code3, code4, code5;
    electrical vdd, vss, inp, inn, outp, outn, hold, code0, code1, code2, code3, code4, code5;
    electrical cm_sense;

    // pair and fold
    parameter real tail_current = 160e-6 from (0:inf);
    parameter real slope_factor = 2.2 from (0:inf);
    parameter real alpha = 0.79 from (0:1];
    parameter real offset = 0;

    // outputs
    parameter real load_unit = 47e3 from (0:inf);
    parameter real output_resistance = 3e6 from (0:inf);
    parameter real conductance_slope_p = 0;
    parameter real conductance_curvature_p = 0;
    parameter real conductance_slope_n = 0;
    parameter real conductance_curvature_n = 0;
    parameter real node_capacitance = 1e-12 from [0:inf);
    parameter real gate_capacitance = 228e-12 from [0:inf);
    parameter real vocm_share = 0.57 from (0:1);
    parameter real cmfb_gm = 1e-3 from (0:inf);

    // trim DAC
    parameter real dac_unit = 0.156e-6 from [0:inf);
    parameter real logic_width = 10e-3 from (0:inf);

    // input noise
    parameter real noise_white = 6e-9 from [0:inf);
    parameter real noise_corner = 100 from [0:inf);

    real drive, differential, gm, threshold, code, held, step, dac, output_current, common_mode, density;
    real swing_p, swing_n;

    analog begin
        // pair: differential current in weak to moderate inversion, alpha of it reaches the outputs
        drive = (V(inp, inn) - offset) / (2 * slope_factor * $vt);
        differential = alpha * tail_current * tanh(drive);
        gm = alpha * tail_current / (2 * slope_factor * $vt) * (1 - tanh(drive) * tanh(drive));

        // Code and hold are read with a soft threshold at half the supply, so that the model
        // stays continuous for the solver.
        threshold = V(vdd, vss) / 2;
        code = 0.5 * (1 + tanh((V(code0, vss) - threshold) / logic_width))
             + 1.0 * (1 + tanh((V(code1, vss) - threshold) / logic_width))
             + 2.0 * (1 + tanh((V(code2, vss) - threshold) / logic_width))
             + 4.0 * (1 + tanh((V(code3, vss) - threshold) / logic_width))
             + 8.0 * (1 + tanh((V(code4, vss) - threshold) / logic_width))
             + 16.0 * (1 + tanh((V(code5, vss) - threshold) / logic_width));
        held = 0.5 * (1 + tanh((V(hold, vss) - threshold) / logic_width));

        // DAC: one step moves one unit from outn to outp, and the half-step unit feeds outn while held
        step = 2 * dac_unit;
        dac = step * (code - 31.5) - held * step / 2;

        // differential output current, outp less outn, split between the outputs
        output_current = differential + dac;
        I(outp, vss) <+ -output_current / 2;
        I(outn, vss) <+ output_current / 2;

        // load bridge, two units a side, and the search load of four units across the outputs
        I(outp, cm_sense) <+ V(outp, cm_sense) / (2 * load_unit);
        I(outn, cm_sense) <+ V(outn, cm_sense) / (2 * load_unit);
        I(outp, outn) <+ held * V(outp, outn) / (4 * load_unit);

        // Cascode, top sources and DAC stack, each output on its own: the conductance
        // g(u) = 1 / output_resistance + slope u + curvature u^2 at u from vocm, integrated to a current.
        swing_p = V(outp, vss) - vocm_share * V(vdd, vss);
        swing_n = V(outn, vss) - vocm_share * V(vdd, vss);
        I(outp, vss) <+ swing_p / output_resistance + conductance_slope_p * swing_p * swing_p / 2
                      + conductance_curvature_p * swing_p * swing_p * swing_p / 3;
        I(outn, vss) <+ swing_n / output_resistance + conductance_slope_n * swing_n * swing_n / 2
                      + conductance_curvature_n * swing_n * swing_n * swing_n / 3;

        // CMFB sinks the same current from both outputs until cm_sense sits at vocm
        common_mode = cmfb_gm * (V(cm_sense, vss) - vocm_share * V(vdd, vss));
        I(outp, vss) <+ common_mode;
        I(outn, vss) <+ common_mode;

        // output poles
        I(outp, vss) <+ node_capacitance * ddt(V(outp, vss));
        I(outn, vss) <+ node_capacitance * ddt(V(outn, vss));

        // gate capacitance, which divides the sensor's signal
        I(inp, vss) <+ gate_capacitance * ddt(V(inp, vss));
        I(inn, vss) <+ gate_capacitance * ddt(V(inn, vss));

        // Input noise, white and 1/f, enters as output current through gm. A current across the
        // outputs counts half, as outp loses what outn gains.
        density = gm * gm / 4 * noise_white * noise_white;
        I(outp, outn) <+ white_noise(density, "input_white");
        I(outp, outn) <+ flicker_noise(density * noise_corner, 1, "input_flicker");
    end
endmodule
