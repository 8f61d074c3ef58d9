// Oravo behavioural VCO: coil pi, band capacitance, varactor charge, tanh pairs and supply term
`include "constants.vams"
`include "disciplines.vams"

module oravo_vco(tp, tn, vtune, band0, band1, band2, vdd);
    inout tp, tn, vtune, vdd;
    input band0, band1, band2;
    electrical tp, tn, vtune, band0, band1, band2, vdd;
    electrical mid, flux;

    // coil pi
    parameter real lcoil = 2e-9 from (0:inf);
    parameter real rcoil = 3.0 from (0:inf);
    parameter real cfb = 20e-15 from [0:inf);
    parameter real c1 = 70e-15 from [0:inf);
    parameter real c2 = 90e-15 from [0:inf);

    // band pins, logic levels about half the supply
    parameter real vbandwidth = 25e-3 from (0:inf);

    // fixed differential tank capacitance by band code
    parameter real cband_b0 = 1.0e-12 from [0:inf);
    parameter real cband_b1 = 1.0e-12 from [0:inf);
    parameter real cband_b2 = 1.0e-12 from [0:inf);
    parameter real cband_b3 = 1.0e-12 from [0:inf);
    parameter real cband_b4 = 1.0e-12 from [0:inf);
    parameter real cband_b5 = 1.0e-12 from [0:inf);
    parameter real cband_b6 = 1.0e-12 from [0:inf);
    parameter real cband_b7 = 1.0e-12 from [0:inf);

    // varactor array, one side, against gate-to-well voltage
    parameter real cvmin = 0.5e-12 from [0:inf);
    parameter real cvmax = 1.0e-12 from [0:inf);
    parameter real vvar0 = 0.0;
    parameter real vvarslope = 0.2 from (0:inf);

    // cross-coupled pairs, differential, and the tank's parallel loss, by band code
    parameter real gm_b0 = 20e-3 from [0:inf);
    parameter real gm_b1 = 20e-3 from [0:inf);
    parameter real gm_b2 = 20e-3 from [0:inf);
    parameter real gm_b3 = 20e-3 from [0:inf);
    parameter real gm_b4 = 20e-3 from [0:inf);
    parameter real gm_b5 = 20e-3 from [0:inf);
    parameter real gm_b6 = 20e-3 from [0:inf);
    parameter real gm_b7 = 20e-3 from [0:inf);
    parameter real imax_b0 = 3e-3 from (0:inf);
    parameter real imax_b1 = 3e-3 from (0:inf);
    parameter real imax_b2 = 3e-3 from (0:inf);
    parameter real imax_b3 = 3e-3 from (0:inf);
    parameter real imax_b4 = 3e-3 from (0:inf);
    parameter real imax_b5 = 3e-3 from (0:inf);
    parameter real imax_b6 = 3e-3 from (0:inf);
    parameter real imax_b7 = 3e-3 from (0:inf);
    parameter real gloss_b0 = 1e-3 from [0:inf);
    parameter real gloss_b1 = 1e-3 from [0:inf);
    parameter real gloss_b2 = 1e-3 from [0:inf);
    parameter real gloss_b3 = 1e-3 from [0:inf);
    parameter real gloss_b4 = 1e-3 from [0:inf);
    parameter real gloss_b5 = 1e-3 from [0:inf);
    parameter real gloss_b6 = 1e-3 from [0:inf);
    parameter real gloss_b7 = 1e-3 from [0:inf);

    // common mode and its supply dependence, by band code
    parameter real vdd0 = 1.2;
    parameter real vcm0_b0 = 0.55;
    parameter real vcm0_b1 = 0.55;
    parameter real vcm0_b2 = 0.55;
    parameter real vcm0_b3 = 0.55;
    parameter real vcm0_b4 = 0.55;
    parameter real vcm0_b5 = 0.55;
    parameter real vcm0_b6 = 0.55;
    parameter real vcm0_b7 = 0.55;
    parameter real kcm_b0 = 0.0;
    parameter real kcm_b1 = 0.0;
    parameter real kcm_b2 = 0.0;
    parameter real kcm_b3 = 0.0;
    parameter real kcm_b4 = 0.0;
    parameter real kcm_b5 = 0.0;
    parameter real kcm_b6 = 0.0;
    parameter real kcm_b7 = 0.0;
    parameter real gcm_b0 = 10e-3 from (0:inf);
    parameter real gcm_b1 = 10e-3 from (0:inf);
    parameter real gcm_b2 = 10e-3 from (0:inf);
    parameter real gcm_b3 = 10e-3 from (0:inf);
    parameter real gcm_b4 = 10e-3 from (0:inf);
    parameter real gcm_b5 = 10e-3 from (0:inf);
    parameter real gcm_b6 = 10e-3 from (0:inf);
    parameter real gcm_b7 = 10e-3 from (0:inf);

    // The coil current is carried as a voltage on flux (1 V per mA), so the
    // inductor needs ddt alone.
    localparam real rscale = 1e3;

    real bit0, bit1, bit2;
    real cband, gm, imax, gloss, vcm0, kcm, gcm;
    real vdiff, vcm, vtarget, icm, q_p, q_n;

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

    // Level of a band pin from 0 to 1. A pin driven to 0 or the supply gives
    // exactly 0 or 1 in double precision, and a pin in between moves the
    // band's values smoothly, so a code change stays continuous.
    analog function real level;
        input v, vsupply, width;
        real v, vsupply, width;
        begin
            level = (1 + tanh((v - vsupply / 2) / width)) / 2;
        end
    endfunction

    // The value of the band code given by the three levels, bit 0 least significant
    analog function real byband;
        input s0, s1, s2, p0, p1, p2, p3, p4, p5, p6, p7;
        real s0, s1, s2, p0, p1, p2, p3, p4, p5, p6, p7;
        begin
            byband = (1 - s2) * ((1 - s1) * ((1 - s0) * p0 + s0 * p1) + s1 * ((1 - s0) * p2 + s0 * p3))
                   + s2 * ((1 - s1) * ((1 - s0) * p4 + s0 * p5) + s1 * ((1 - s0) * p6 + s0 * p7));
        end
    endfunction

    analog begin
        // band code
        bit0 = level(V(band0), V(vdd), vbandwidth);
        bit1 = level(V(band1), V(vdd), vbandwidth);
        bit2 = level(V(band2), V(vdd), vbandwidth);
        cband = byband(bit0, bit1, bit2, cband_b0, cband_b1, cband_b2, cband_b3, cband_b4, cband_b5, cband_b6, cband_b7);
        gm = byband(bit0, bit1, bit2, gm_b0, gm_b1, gm_b2, gm_b3, gm_b4, gm_b5, gm_b6, gm_b7);
        imax = byband(bit0, bit1, bit2, imax_b0, imax_b1, imax_b2, imax_b3, imax_b4, imax_b5, imax_b6, imax_b7);
        gloss = byband(bit0, bit1, bit2, gloss_b0, gloss_b1, gloss_b2, gloss_b3, gloss_b4, gloss_b5, gloss_b6, gloss_b7);
        vcm0 = byband(bit0, bit1, bit2, vcm0_b0, vcm0_b1, vcm0_b2, vcm0_b3, vcm0_b4, vcm0_b5, vcm0_b6, vcm0_b7);
        kcm = byband(bit0, bit1, bit2, kcm_b0, kcm_b1, kcm_b2, kcm_b3, kcm_b4, kcm_b5, kcm_b6, kcm_b7);
        gcm = byband(bit0, bit1, bit2, gcm_b0, gcm_b1, gcm_b2, gcm_b3, gcm_b4, gcm_b5, gcm_b6, gcm_b7);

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
