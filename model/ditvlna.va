// ditvlna behavioural model

`include "constants.vams"
`include "disciplines.vams"

module ditvlna(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical noise, tank, coil;

    (* type="instance" *) parameter real rin = 100 from (0:inf);
    (* type="instance" *) parameter real rout = 100 from (0:inf);
    (* type="instance" *) parameter real f0 = 61e9 from (0:inf);
    (* type="instance" *) parameter real q = 1 from (0:inf);
    (* type="instance" *) parameter real gain = 1;
    (* type="instance" *) parameter real c3 = 0;
    (* type="instance" *) parameter real vn = 0 from [0:inf);

    real x, y, turn, ctank, ltank;

    analog begin
        // input match
        I(inp, inn) <+ V(inp, inn) / rin;

        // Noise voltage on a unit resistor, so that .noise and OSDI both see it
        // as an ordinary current contribution.
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(vn * vn, "input");

        // cubic, held flat beyond its turning point so large signals do not fold over
        x = V(inp, inn) + V(noise);
        if (c3 > 0) begin
            turn = 1 / sqrt(3 * c3);
            if (x > turn)
                y = 2 * turn / 3;
            else if (x < -turn)
                y = -2 * turn / 3;
            else
                y = x - c3 * x * x * x;
        end else
            y = x - c3 * x * x * x;

        // parallel RLC on a unit resistor, V(coil) is the inductor current
        ctank = q / (`M_TWO_PI * f0);
        ltank = 1 / (q * `M_TWO_PI * f0);
        I(tank) <+ V(tank) - y + ddt(ctank * V(tank)) + V(coil);
        I(coil) <+ ddt(ltank * V(coil)) - V(tank);

        // Thevenin output
        I(outp, outn) <+ (V(outp, outn) - gain * V(tank)) / rout;
    end
endmodule
