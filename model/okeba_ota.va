// OKEBA OTA model: a two-pole differential transconductor with input offset, input noise and an ideal common-mode hold.

`include "constants.vams"
`include "disciplines.vams"

module okeba_ota(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss;
    electrical p1, p2;

    // FITTED AT EACH CORNER
    parameter real a0 = 3000 from (0:inf);             // open-loop DC gain with the real loads, V/V
    parameter real fp1 = 5e3 from (0:inf);             // dominant pole, Hz
    parameter real fp2 = 25e6 from (0:inf);            // second pole, Hz
    parameter real vos = 0;                            // input offset, V
    parameter real vn = 5e-9 from [0:inf);             // white input noise, V/rtHz
    parameter real fc = 1e4 from [0:inf);              // flicker corner of the input noise, Hz

    // FIXED
    // The gain and poles are taken with the real loads, so the output is held stiff.
    parameter real gmo = 0.1 from (0:inf);             // output transconductance, S (10 Ohm per side)
    parameter real rp = 1e3 from (0:inf);              // pole node resistance, Ohm

    real vid, vcm;

    analog begin
        vid = V(inp, inn) + vos;
        vcm = V(vdd, vss) / 2;

        // DOMINANT POLE
        // gm = a0 / rp into rp || c, with the input noise entering alongside the signal
        I(p1, vss) <+ -a0 / rp * vid + V(p1, vss) / rp + ddt(V(p1, vss) / (`M_TWO_PI * fp1 * rp));
        I(p1, vss) <+ white_noise(pow(a0 * vn / rp, 2), "white");
        I(p1, vss) <+ flicker_noise(pow(a0 * vn / rp, 2) * fc, 1, "flicker");

        // SECOND POLE
        I(p2, vss) <+ (V(p2, vss) - V(p1, vss)) / rp + ddt(V(p2, vss) / (`M_TWO_PI * fp2 * rp));

        // OUTPUT AND COMMON-MODE HOLD
        I(outp, vss) <+ gmo * (V(outp, vss) - vcm - V(p2, vss) / 2);
        I(outn, vss) <+ gmo * (V(outn, vss) - vcm + V(p2, vss) / 2);
    end
endmodule
