`include "constants.vams"
`include "disciplines.vams"

module lna(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical a, c, o;
    branch (o, gnd) tank, coil;

    // input match
    (* desc = "input resistance, noiseless as wT*Ls is (ohm)", units = "ohm" *) parameter real rin = 50 from (0:inf);
    (* desc = "input inductance (H)", units = "H" *) parameter real lin = 10e-9 from (0:inf);
    (* desc = "input capacitance, gate of M1 (F)", units = "F" *) parameter real cin = 0.4e-12 from (0:inf);

    // transconductance from the voltage on cin
    (* desc = "linear transconductance (A/V)", units = "A/V" *) parameter real g1 = 0.1 from [0:inf);
    (* desc = "cubic transconductance (A/V^3)", units = "A/V^3" *) parameter real g3 = 0;

    // output match
    (* desc = "output tank resistance (ohm)", units = "ohm" *) parameter real rp = 300 from (0:inf);
    (* desc = "output tank inductance (H)", units = "H" *) parameter real lp = 6e-9 from (0:inf);
    (* desc = "output tank capacitance (F)", units = "F" *) parameter real cp = 0.3e-12 from [0:inf);
    (* desc = "output series capacitance (F)", units = "F" *) parameter real cs = 0.65e-12 from (0:inf);

    // noise
    (* desc = "noise current density in parallel with the input (A/sqrt(Hz))", units = "A/sqrt(Hz)" *)
    parameter real noise_current = 0 from [0:inf);

    real v;

    analog begin
        I(in, a) <+ V(in, a) / rin;
        V(a, c) <+ lin * ddt(I(a, c));
        I(c, gnd) <+ cin * ddt(V(c, gnd));
        I(in, gnd) <+ white_noise(noise_current * noise_current, "input");

        v = V(c, gnd);
        I(o, gnd) <+ g1 * v + g3 * v * v * v;

        I(tank) <+ V(tank) / rp + cp * ddt(V(tank));
        V(coil) <+ lp * ddt(I(coil));
        I(o, out) <+ cs * ddt(V(o, out));
    end
endmodule
