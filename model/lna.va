`include "constants.vams"
`include "disciplines.vams"

module lna(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical a, c, o;
    branch (o, gnd) tank, coil;

    // input match
    (* desc = "input resistance, noiseless as wT*Ls is" *) parameter real rin = 50 from (0:inf);
    (* desc = "input inductance" *) parameter real lin = 10e-9 from (0:inf);
    (* desc = "input capacitance, gate of M1" *) parameter real cin = 0.4e-12 from (0:inf);

    // transconductance from the voltage on cin
    (* desc = "linear transconductance" *) parameter real g1 = 0.1 from [0:inf);
    (* desc = "cubic transconductance" *) parameter real g3 = 0;

    // output match
    (* desc = "output tank resistance" *) parameter real rp = 300 from (0:inf);
    (* desc = "output tank inductance" *) parameter real lp = 6e-9 from (0:inf);
    (* desc = "output tank capacitance" *) parameter real cp = 0.3e-12 from [0:inf);
    (* desc = "output series capacitance" *) parameter real cs = 0.65e-12 from (0:inf);

    // noise
    (* desc = "input-referred noise current density" *) parameter real in2 = 0 from [0:inf);

    real v;

    analog begin
        I(in, a) <+ V(in, a) / rin;
        V(a, c) <+ lin * ddt(I(a, c));
        I(c, gnd) <+ cin * ddt(V(c, gnd));
        I(in, gnd) <+ white_noise(in2, "input");

        v = V(c, gnd);
        I(o, gnd) <+ g1 * v + g3 * v * v * v;

        I(tank) <+ V(tank) / rp + cp * ddt(V(tank));
        V(coil) <+ lp * ddt(I(coil));
        I(o, out) <+ cs * ddt(V(o, out));
    end
endmodule
