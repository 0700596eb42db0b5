// Argrim front-end behavioural model

`include "constants.vams"
`include "disciplines.vams"

module argrim_model(in, vbl, vth, vcsa, vsh, hit);
    inout in;
    input vbl, vth;
    output vcsa, vsh, hit;
    electrical in, vbl, vth, vcsa, vsh, hit;
    electrical charge, comp, slow, high, shaped;

    // Charge amplifier and compensator
    parameter real vin = 0.65;
    parameter real cf = 100e-15 from (0:inf);
    parameter real tau_f = 5e-6 from (0:inf);
    parameter real tau_hold = 1e-3 from (0:inf);
    parameter real vcsa0 = 0.65;
    parameter real shift = 0.0;

    // Shaper
    parameter real gain_hp = 1.5;
    parameter real tau_hp = 0.53e-6 from (0:inf);
    parameter real gain_int = 2.85;
    parameter real tau_int = 0.53e-6 from (0:inf);
    parameter real baseline = 0.0;

    // Comparator and trim
    parameter real offset = 0.0;
    parameter real lsb = 3.9e-3;
    parameter real code = 16;
    parameter real soft = 0.5e-3 from (0:inf);
    parameter real vdd = 1.8;

    real signal, threshold;

    analog begin
        // Hold the input at its working level; the collected current leaves through this branch
        V(in) <+ vin;
        signal = -I(in);

        // Integrate on Cf against the fast feedback g_f = cf / tau_f and the compensating source
        // Node comp carries the compensating current in amperes as its voltage, servoed from the fast feedback.
        I(charge) <+ cf * ddt(V(charge)) + cf / tau_f * V(charge) - signal + V(comp);
        I(comp) <+ tau_hold * ddt(V(comp)) - cf / tau_f * V(charge);
        V(vcsa) <+ vcsa0 + V(charge) + shift * V(comp);

        // CR high-pass and inverting gain
        I(slow) <+ tau_hp * ddt(V(slow)) + V(slow) - V(charge);
        V(high) <+ -gain_hp * (V(charge) - V(slow));

        // RC low-pass and inverting gain onto the baseline
        I(shaped) <+ tau_int * ddt(V(shaped)) + V(shaped) + gain_int * V(high);
        V(vsh) <+ V(vbl) + baseline + V(shaped);

        // Threshold with its trim
        threshold = V(vth) + offset + (code - 16) * lsb;
        V(hit) <+ 0.5 * vdd * (1 + tanh((V(vsh) - threshold) / soft));
    end
endmodule
