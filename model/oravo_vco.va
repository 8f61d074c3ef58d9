// Oravo behavioural VCO: coil pi, band capacitance, varactor charge, tanh pairs and supply term
`include "constants.vams"
`include "disciplines.vams"

module oravo_vco(tp, tn, vtune, vdd);
    inout tp, tn, vtune, vdd;
    electrical tp, tn, vtune, vdd;
    electrical mid, flux;

    // coil pi
    parameter real lcoil = 2e-9 from (0:inf);
    parameter real rcoil = 3.0 from (0:inf);
    parameter real cfb = 20e-15 from [0:inf);
    parameter real c1 = 70e-15 from [0:inf);
    parameter real c2 = 90e-15 from [0:inf);

    // fixed differential tank capacitance by band code
    parameter integer band = 0 from [0:7];
    parameter real cband0 = 1.0e-12 from [0:inf);
    parameter real cband1 = 1.0e-12 from [0:inf);
    parameter real cband2 = 1.0e-12 from [0:inf);
    parameter real cband3 = 1.0e-12 from [0:inf);
    parameter real cband4 = 1.0e-12 from [0:inf);
    parameter real cband5 = 1.0e-12 from [0:inf);
    parameter real cband6 = 1.0e-12 from [0:inf);
    parameter real cband7 = 1.0e-12 from [0:inf);

    // varactor array, one side, against gate-to-well voltage
    parameter real cvmin = 0.5e-12 from [0:inf);
    parameter real cvmax = 1.0e-12 from [0:inf);
    parameter real vvar0 = 0.0;
    parameter real vvarslope = 0.2 from (0:inf);

    // cross-coupled pairs, differential, and the tank's parallel loss
    parameter real gm = 20e-3 from [0:inf);
    parameter real imax = 3e-3 from (0:inf);
    parameter real gloss = 1e-3 from [0:inf);

    // common mode and its supply dependence
    parameter real vcm0 = 0.55;
    parameter real vdd0 = 1.2;
    parameter real kcm = 0.0;
    parameter real gcm = 10e-3 from (0:inf);

    // The coil current is carried as a voltage on flux (1 V per mA), so the
    // inductor needs ddt alone.
    localparam real rscale = 1e3;

    real cband, vdiff, vcm, vtarget, icm, q_p, q_n;

    analog function real lncosh;
        input x;
        real x;
        begin
            lncosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
        end
    endfunction

    // Charge whose derivative is cvmin + (cvmax - cvmin) (1 + tanh((v - vvar0) / vvarslope)) / 2
    analog function real qvar;
        input v, cmin, cmax, v0, slope;
        real v, cmin, cmax, v0, slope;
        begin
            qvar = cmin * v + (cmax - cmin) / 2 * (v + slope * lncosh((v - v0) / slope));
        end
    endfunction

    analog begin
        case (band)
            0: cband = cband0;
            1: cband = cband1;
            2: cband = cband2;
            3: cband = cband3;
            4: cband = cband4;
            5: cband = cband5;
            6: cband = cband6;
            default: cband = cband7;
        endcase

        vdiff = V(tp, tn);
        vcm = (V(tp) + V(tn)) / 2;

        // coil: L and R in series through mid, Cfb across, C1 and C2 to ground
        I(tp, mid) <+ V(flux) / rscale;
        I(flux) <+ (lcoil / rscale * ddt(V(flux)) - V(tp, mid)) / rscale;
        I(mid, tn) <+ V(mid, tn) / rcoil;
        I(tp, tn) <+ ddt(cfb * vdiff);
        I(tp) <+ ddt(c1 * V(tp));
        I(tn) <+ ddt(c2 * V(tn));

        // band capacitance and loss
        I(tp, tn) <+ ddt(cband * vdiff);
        I(tp, tn) <+ gloss * vdiff;

        // varactor array, well on vtune
        q_p = qvar(V(tp, vtune), cvmin, cvmax, vvar0, vvarslope);
        q_n = qvar(V(tn, vtune), cvmin, cvmax, vvar0, vvarslope);
        I(tp, vtune) <+ ddt(q_p);
        I(tn, vtune) <+ ddt(q_n);

        // pairs
        I(tp, tn) <+ -imax * tanh(gm * vdiff / imax);

        // Common-mode restoring current, split equally between the sides so it
        // adds no differential loss
        vtarget = vcm0 + kcm * (V(vdd) - vdd0);
        icm = gcm * (vcm - vtarget);
        I(tp) <+ icm / 2;
        I(tn) <+ icm / 2;
    end
endmodule
