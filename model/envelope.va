// Apuro envelope model

`include "disciplines.vams"

// Each state is a node voltage in the unit given beside it, so that a deck can set it
// with .ic and save it. The quantities follow the amplitude loop of the architecture:
// the resonator's envelope, the amplifier's compression, the detector with its hold and
// chain, and the averaged pump on C_vp.
module envelope(motion, amplitude, vp, held, stage, load, load_in);
    inout motion;     // ln of the motional current amplitude (A peak)
    inout amplitude;  // drive amplitude (V peak to peak)
    inout vp;         // polarization (V)
    inout held;       // detector peak hold (V peak to peak)
    inout stage;      // first pole of the detector chain (uA)
    inout load;       // detector load current (uA)
    inout load_in;    // load current as the pump sees it (uA), joined to load by the deck
    electrical motion, amplitude, vp, held, stage, load, load_in;

    // resonator at 2.5 V (bench resonator model)
    parameter real rm0 = 196.5e3 from (0:inf);
    parameter real lm0 = 0.1996 from (0:inf);
    parameter real vp_ref = 2.5 from (0:inf);

    // amplifier at the trimmed code (tia runs)
    parameter real zt0 = 400e3 from (0:inf);
    parameter real zt_half = 2.0 from (0:inf);

    // detector (staircase and step runs)
    parameter real load_max = 100 from (0:inf);
    parameter real load_mid = 0.55 from (0:inf);
    parameter real load_width = 0.02 from (0:inf);
    parameter real tau_attack = 20e-9 from (0:inf);
    parameter real tau_decay = 200e-9 from (0:inf);
    parameter real tau_stage = 10e-9 from (0:inf);
    parameter real tau_load = 10e-9 from (0:inf);

    // pump (held runs, rest run and sink sweep)
    parameter real vp_unloaded = 4.3 from (0:inf);
    parameter real r_out = 100e3 from (0:inf);
    parameter real c_vp = 15e-12 from (0:inf);
    parameter real sink_gain = 1 from (0:inf);
    parameter real sink_knee = 0.3;
    parameter real sink_soft = 0.1 from (0:inf);

    // frozen = 1 holds the envelope, gain_step scales zt0 after step_time
    parameter integer frozen = 0 from [0:1];
    parameter real motion_hold = -20;
    parameter real gain_step = 0;
    parameter real step_time = 1;

    real eta, zt, gain, growth, rising, static_load, sink, over, exponent;

    analog begin
        // transducer factor and the amplifier's compressed transimpedance
        eta = V(vp) / vp_ref;
        gain = 1 + gain_step * min(max(($abstime - step_time) / 1n, 0), 1);
        zt = gain * zt0 / (1 + pow(V(amplitude) / zt_half, 2));

        // drive amplitude: A = Zt(A) eta i, with peak current and peak-to-peak drive
        I(amplitude) <+ V(amplitude) - 2 * zt * eta * exp(V(motion));

        // envelope: d ln i / dt = (eta^2 Zt - Rm) / (2 Lm)
        growth = (eta * eta * zt - rm0) / (2 * lm0);
        if (frozen)
            I(motion) <+ V(motion) - motion_hold;
        else
            I(motion) <+ ddt(V(motion)) - growth;

        // Detector hold, attacking above the held level and decaying below it. The switch is
        // smoothed over 1 mV, so a small sinusoid about the settled point sees the mean of
        // both rates, as it rises for half of each cycle and falls for the other half.
        rising = 1 / (1 + exp(-min(max((V(amplitude) - V(held)) / 1m, -100), 100)));
        I(held) <+ ddt(V(held)) - (V(amplitude) - V(held)) * (rising / tau_attack + (1 - rising) / tau_decay);

        // static load against the held amplitude, then the chain's two poles
        exponent = min(max((V(held) - load_mid) / load_width, -100), 100);
        static_load = load_max / (1 + exp(-exponent));
        I(stage) <+ tau_stage * ddt(V(stage)) - (static_load - V(stage));
        I(load) <+ tau_load * ddt(V(load)) - (V(stage) - V(load));

        // averaged pump on C_vp, the sink losing current below its knee
        over = max(V(vp) - sink_knee, 0);
        sink = sink_gain * 1e-6 * V(load_in) * (1 - exp(-over / sink_soft));
        I(vp) <+ c_vp * ddt(V(vp)) - (vp_unloaded - V(vp)) / r_out + sink;
    end
endmodule
