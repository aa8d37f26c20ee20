`include "constants.vams"
`include "disciplines.vams"

module rectifier(vdd, vss, sg, in, en, trim3, trim2, trim1, trim0, outp, outn);
    inout vdd, vss, sg, in, en, trim3, trim2, trim1, trim0, outp, outn;
    electrical vdd, vss, sg, in, en, trim3, trim2, trim1, trim0, outp, outn;
    electrical filtered, awake_front, awake_output;

    // fitted at each corner
    parameter real gain_p = 1.0 from (0.5:2.0);
    parameter real gain_n = 1.0 from (0.5:2.0);
    parameter real dead_p = 0.0 from [0:0.01);
    parameter real dead_n = 0.0 from [0:0.01);
    parameter real offset_p = 0.0 from (-0.05:0.05);
    parameter real offset_n = 0.0 from (-0.05:0.05);
    parameter real tau_pole = 50e-9 from [0:1e-6);
    parameter real tau_front = 0.2e-6 from (0:10e-6);
    parameter real tau_output = 0.15e-6 from (0:10e-6);
    parameter real idd_on = 200e-6 from [0:1e-3);
    parameter real idd_off = 50e-9 from [0:1e-3);
    parameter real idd_signal = 0.0 from [0:0.01);
    parameter real r_string = 10e3 from [1e3:1e5];

    // input shunt to sg, and the widths of the smooth corners
    parameter real c_in = 1e-12 from [0:inf);
    parameter real v_round = 10e-6 from (0:1e-3);
    parameter real v_logic = 20e-3 from (0:0.5);

    real threshold, k, scale, on, rect_p, rect_n;

    analog function real bit;
        input v, threshold, width;
        real v, threshold, width;
        bit = 1.0 / (1.0 + exp(-(v - threshold) / width));
    endfunction

    analog function real rectify;
        input x, dead, round;
        real x, dead, round, u;
        begin
            u = sqrt(x * x + round * round);
            rectify = 0.5 * (u - dead + sqrt((u - dead) * (u - dead) + round * round));
        end
    endfunction

    analog begin
        threshold = 0.5 * (V(vdd) + V(vss));

        // trim code, R (0.92 + 0.01 k)
        k = 8 * bit(V(trim3), threshold, v_logic) + 4 * bit(V(trim2), threshold, v_logic)
            + 2 * bit(V(trim1), threshold, v_logic) + bit(V(trim0), threshold, v_logic);
        scale = 0.92 + 0.01 * k;

        // input shunt
        I(in, sg) <+ c_in * ddt(V(in, sg));

        // conveyors' pole on vin, ahead of the absolute value
        I(filtered) <+ V(filtered) - V(in, sg);
        I(filtered) <+ ddt(tau_pole * V(filtered));

        // wake-up after en, input side and output pair each with its own lag
        on = bit(V(en), threshold, v_logic);
        I(awake_front) <+ V(awake_front) - on;
        I(awake_front) <+ ddt(tau_front * V(awake_front));
        I(awake_output) <+ V(awake_output) - on;
        I(awake_output) <+ ddt(tau_output * V(awake_output));

        // rectified outputs behind their tap strings, at sg while off
        rect_p = rectify(V(filtered), dead_p, v_round);
        rect_n = rectify(V(filtered), dead_n, v_round);
        I(outp, sg) <+ (V(outp, sg) - V(awake_output) * (offset_p + V(awake_front) * gain_p * scale * rect_p)) / (r_string * scale);
        I(outn, sg) <+ (V(outn, sg) + V(awake_output) * (offset_n + V(awake_front) * gain_n * scale * rect_n)) / (r_string * scale);

        // supply, rising with the carrier
        I(vdd, vss) <+ idd_off + V(awake_front) * (idd_on - idd_off + idd_signal * 0.5 * (rect_p + rect_n));
    end
endmodule
