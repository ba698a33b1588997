// OKEBA OTA model: a differential transconductor with two poles, a zero, output resistance, input capacitance, input offset, input noise and an ideal common-mode hold.

`include "constants.vams"
`include "disciplines.vams"

module okeba_ota(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss;
    electrical p1, p2;

    // FITTED AT EACH CORNER
    parameter real a0 = 3000 from (0:inf);             // open-circuit DC gain, V/V
    parameter real fp1 = 5e3 from (0:inf);             // dominant pole, Hz
    parameter real fp2 = 25e6 from (0:inf);            // second pole, Hz
    parameter real fz = 1e15 from (0:inf);             // left-half-plane zero, Hz
    parameter real gmo = 0.1 from (0:inf);             // output conductance of each side, S
    parameter real cin = 0 from [0:inf);               // input capacitance of each side, F
    parameter real vos = 0;                            // input offset, V
    parameter real vn = 5e-9 from [0:inf);             // white input noise, V/rtHz
    parameter real fc = 1e4 from [0:inf);              // flicker corner of the input noise, Hz

    // FIXED
    parameter real rp = 1e3 from (0:inf);              // pole node resistance, Ohm

    real vid, vcm, drive;

    analog begin
        vid = V(inp, inn) + vos;
        vcm = V(vdd, vss) / 2;

        // INPUT CAPACITANCE
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));

        // DOMINANT POLE
        // gm = a0 / rp into rp || c, with the input noise entering alongside the signal
        I(p1, vss) <+ -a0 / rp * vid + V(p1, vss) / rp + ddt(V(p1, vss) / (`M_TWO_PI * fp1 * rp));
        I(p1, vss) <+ white_noise(pow(a0 * vn / rp, 2), "white");
        I(p1, vss) <+ flicker_noise(pow(a0 * vn / rp, 2) * fc, 1, "flicker");

        // SECOND POLE
        I(p2, vss) <+ (V(p2, vss) - V(p1, vss)) / rp + ddt(V(p2, vss) / (`M_TWO_PI * fp2 * rp));

        // ZERO
        drive = V(p2, vss) + ddt(V(p2, vss)) / (`M_TWO_PI * fz);

        // OUTPUT AND COMMON-MODE HOLD
        // Each side is the open-circuit voltage behind 1/gmo, so the differential output
        // resistance is 2/gmo.
        I(outp, vss) <+ gmo * (V(outp, vss) - vcm - drive / 2);
        I(outn, vss) <+ gmo * (V(outn, vss) - vcm + drive / 2);
    end
endmodule
