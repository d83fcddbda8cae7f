// ============================================================================
// puf_spot.va                  Soft oxide breakdown spot
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module puf_spot(g, c);
    inout g, c;
    electrical g, c;

    // rating at 0.6 V and the voltage for a factor of e
    (* type = "instance" *) parameter real i600 = 5e-9 from [0:inf);
    parameter real ve   = 0.15 from (0:inf);

    // exponent above which the law goes on as a straight line
    parameter real xmax = 12 from (0:inf);

    real vox, x, growth, ispot;

    analog begin
        vox = V(g, c);
        x   = (vox - 0.6) / ve;

        // Newton steps far above the read bias overflowed the plain
        // exponential, so it is continued by its tangent past xmax
        if (x > xmax)
            growth = exp(xmax) * (1 + x - xmax);
        else
            growth = exp(x);

        ispot = i600 * (growth - exp(-0.6 / ve));
        I(g, c) <+ ispot;

        // shot noise, heard only by .noise. abs() broke transients of cells
        // that sit at zero bias, so a smooth magnitude stands in for it.
        I(g, c) <+ white_noise(2 * `P_Q * sqrt(ispot * ispot + 1e-36), "shot");
    end
endmodule
