// bunzcd zero-current detector, continuous-time behavioural model
`include "constants.vams"
`include "disciplines.vams"

module bunzcd(vdd, vss, sw, swgnd, en, blank, trim4, trim3, trim2, trim1, trim0, zc);
    inout vdd, vss, sw, swgnd, en, blank, trim4, trim3, trim2, trim1, trim0, zc;
    electrical vdd, vss, sw, swgnd, en, blank, trim4, trim3, trim2, trim1, trim0, zc;
    electrical stage1, stage2, sense, flag, ready;

    parameter real n_slope = 1.35 from (0:inf);
    parameter real unit_share = 0.03 from (0:inf);
    parameter real offset = 0.0;
    parameter real park = 7.1e-3;
    parameter real a1 = 23 from (0:inf);
    parameter real tau1 = 20e-9 from (0:inf);
    parameter real lo1 = -0.3 from (-inf:0);
    parameter real hi1 = 0.3 from (0:inf);
    parameter real a2 = 50 from (0:inf);
    parameter real tau2 = 5e-9 from (0:inf);
    parameter real lo2 = -0.9 from (-inf:0);
    parameter real hi2 = 0.9 from (0:inf);
    parameter real sense_rate = 7e8 from (0:inf);
    parameter real tau_out = 1e-9 from (0:inf);
    parameter real idd = 8.2e-6 from [0:inf);
    parameter real idd_off = 0.12e-6 from [0:inf);
    parameter real tau_wake = 1e-6 from (0:inf);
    parameter real wake_charge = 0.0;
    parameter real logic_width = 5e-3 from (0:inf);
    parameter real out_width = 20e-3 from (0:inf);
    parameter real sense_width = 1e-3 from (0:inf);
    parameter real r_out = 1e3 from (0:inf);

    real supply, ut, code, vth, b_en, b_blank, vsense, x1, x2, target1, target2, over, under, awake, level;

    analog function real level_of;
        input v, half, width;
        real v, half, width;
        level_of = 0.5 * (1 + tanh((v - half) / width));
    endfunction

    // tanh limiter with unit slope through zero
    analog function real limit;
        input x, lo, hi;
        real x, lo, hi;
        limit = (x >= 0) ? hi * tanh(x / hi) : lo * tanh(x / lo);
    endfunction

    analog begin
        supply = V(vdd, vss);
        ut = `P_K * $temperature / `P_Q;

        // trim code and threshold
        code = 16 * level_of(V(trim4, vss), supply / 2, logic_width)
             + 8 * level_of(V(trim3, vss), supply / 2, logic_width)
             + 4 * level_of(V(trim2, vss), supply / 2, logic_width)
             + 2 * level_of(V(trim1, vss), supply / 2, logic_width)
             + level_of(V(trim0, vss), supply / 2, logic_width);
        vth = offset + n_slope * ut * ln((1 + 13 * unit_share) / (1 + code * unit_share));

        b_en = level_of(V(en, vss), supply / 2, logic_width);
        b_blank = level_of(V(blank, vss), supply / 2, logic_width);
        vsense = (1 - b_blank) * V(sw, swgnd);

        // stage 1 and stage 2 poles
        x1 = a1 * (vsense - vth - b_blank * park);
        target1 = limit(x1, lo1, hi1);
        I(stage1) <+ V(stage1) - target1;
        I(stage1) <+ ddt(tau1 * V(stage1));

        x2 = a2 * V(stage1);
        target2 = limit(x2, lo2, hi2);
        I(stage2) <+ V(stage2) - target2;
        I(stage2) <+ ddt(tau2 * V(stage2));

        // Sense inverter: its output, 0 at rest and 1 when pulled down, integrates stage 2's overdrive
        // above the trip point and stops at either rail. Its pull-down is not limited as a stage's swing
        // is, so its delay behind a ramp grows about as the inverse square root of the slope.
        over = 0.5 * (V(stage2) + sqrt(V(stage2) * V(stage2) + sense_width * sense_width));
        under = over - V(stage2);
        I(sense) <+ ddt(V(sense) / sense_rate);
        I(sense) <+ under * V(sense) - over * (1 - V(sense));

        // Wake-up: ready follows en through one pole, and zc is held low until ready reaches 0.9, where
        // the supply current of the transistors enters its 10 % band. With en high at DC ready is 1.
        I(ready) <+ V(ready) - b_en;
        I(ready) <+ ddt(tau_wake * V(ready));
        awake = level_of(V(ready), 0.9, 0.01);

        // output edge, hold and enable
        level = supply * level_of(V(sense), 0.5, out_width) * (1 - b_blank) * b_en * awake;
        I(flag) <+ V(flag) - level;
        I(flag) <+ ddt(tau_out * V(flag));
        I(zc, vss) <+ (V(zc, vss) - V(flag)) / r_out;

        // Supply current: the enabled current follows ready, and the charge that the bias's start-up draws
        // beyond it is spread over the wake-up in proportion to the rise of ready, so that each wake-up
        // draws exactly wake_charge more. A negative wake_charge draws less, briefly below zero.
        I(vdd, vss) <+ idd_off + (idd - idd_off) * b_en * V(ready) + b_en * wake_charge * (b_en - V(ready)) / tau_wake;
    end
endmodule
