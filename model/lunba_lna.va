// Lunba behavioural model

`include "constants.vams"
`include "disciplines.vams"

module lunba_lna(rfin, outp, outn, ibias, gain_lo, pd, vdd, vss);
    inout rfin, outp, outn, ibias, gain_lo, pd, vdd, vss;
    electrical rfin, outp, outn, ibias, gain_lo, pd, vdd, vss;

    // Inductor currents, the input capacitor's voltage and the input noise
    // are held on internal nodes at 1 V per A (gyrators) or 1 V per V.
    electrical input_current, input_cap, input_noise;
    electrical tank_current, common_current;

    // mode selection
    parameter real vsel = 0.5 from (0:1);
    parameter real wsel = 0.03 from (0:inf);
    parameter real fref = 2.45e9 from (0:inf);

    // input match
    parameter real rin_hg = 50 from (0:inf);
    parameter real rin_lg = 50 from (0:inf);
    parameter real lin_hg = 2e-9 from (0:inf);
    parameter real lin_lg = 2e-9 from (0:inf);
    parameter real cin_hg = 1 / (4 * `M_PI * `M_PI * fref * fref * lin_hg) from (0:inf);
    parameter real cin_lg = 1 / (4 * `M_PI * `M_PI * fref * fref * lin_lg) from (0:inf);

    // input with pd high: the core off and both attenuator arms closed
    parameter real rin_off = 20 from (0:inf);
    parameter real lin_off = 1e-9 from (0:inf);
    parameter real cin_off = 2.5e-12 from (0:inf);

    // noise: the input network's in series with the source, the core's and
    // the load's as differential output currents
    parameter real en_hg = 0.4e-9 from [0:inf);
    parameter real en_lg = 0.4e-9 from [0:inf);
    parameter real in_core_hg = 0 from [0:inf);
    parameter real in_core_lg = 0 from [0:inf);
    parameter real in_load_hg = 0 from [0:inf);
    parameter real in_load_lg = 0 from [0:inf);

    // gain and compression
    parameter real ain_hg = 1.5;
    parameter real ain_lg = 1.5;
    parameter real gm = 0.03;
    parameter real c3_hg = -1;
    parameter real c3_lg = -1;

    // output imbalance
    parameter real imb_db_hg = 0;
    parameter real imb_db_lg = 0;
    parameter real imb_deg_hg = 0 from (-180:180);
    parameter real imb_deg_lg = 0 from (-180:180);

    // differential tank
    parameter real rt_hg = 250 from (0:inf);
    parameter real rt_lg = 250 from (0:inf);
    parameter real lt_hg = 1.5e-9 from (0:inf);
    parameter real lt_lg = 1.5e-9 from (0:inf);
    parameter real ct_hg = 1 / (4 * `M_PI * `M_PI * fref * fref * lt_hg) from (0:inf);
    parameter real ct_lg = 1 / (4 * `M_PI * `M_PI * fref * fref * lt_lg) from (0:inf);
    parameter real rt_off = 80 from (0:inf);
    parameter real lt_off = 1.5e-9 from (0:inf);
    parameter real ct_off = 1 / (4 * `M_PI * `M_PI * fref * fref * lt_off) from (0:inf);

    // common-mode load from the outputs' midpoint to vdd, a series R-L
    // with a capacitor across it
    parameter real rcm_hg = 1 from (0:inf);
    parameter real rcm_lg = 1 from (0:inf);
    parameter real lcm_hg = 0.2e-9 from (0:inf);
    parameter real lcm_lg = 0.2e-9 from (0:inf);
    parameter real ccm_hg = 0.2e-12 from [0:inf);
    parameter real ccm_lg = 0.2e-12 from [0:inf);
    parameter real rcm_off = 1 from (0:inf);
    parameter real lcm_off = 0.2e-9 from (0:inf);
    parameter real ccm_off = 0.2e-12 from [0:inf);

    // supply and reference, on and with pd high
    parameter real idd = 8.5e-3;
    parameter real vbias = 0.65 from (0:inf);
    parameter real idd_off = 5e-9 from [0:inf);
    parameter real vclamp = 6e-3 from (0:inf);

    real s, off, g;
    real rin, lin, cin, ain, c3, imb_db, imb_deg, rt, lt, ct, rcm, lcm, ccm, en, in_core, in_load;
    real vcm, vx, vg, i, di, rho, phi, denominator, kx, ky, ic;

    analog begin
        // blend the two modes
        s = 1 / (1 + exp(-(V(gain_lo, vss) - vsel * V(vdd, vss)) / wsel));
        rin = (1 - s) * rin_hg + s * rin_lg;
        lin = (1 - s) * lin_hg + s * lin_lg;
        cin = (1 - s) * cin_hg + s * cin_lg;
        ain = (1 - s) * ain_hg + s * ain_lg;
        c3 = (1 - s) * c3_hg + s * c3_lg;
        imb_db = (1 - s) * imb_db_hg + s * imb_db_lg;
        imb_deg = (1 - s) * imb_deg_hg + s * imb_deg_lg;
        rt = (1 - s) * rt_hg + s * rt_lg;
        lt = (1 - s) * lt_hg + s * lt_lg;
        ct = (1 - s) * ct_hg + s * ct_lg;
        rcm = (1 - s) * rcm_hg + s * rcm_lg;
        lcm = (1 - s) * lcm_hg + s * lcm_lg;
        ccm = (1 - s) * ccm_hg + s * ccm_lg;
        en = (1 - s) * en_hg + s * en_lg;
        in_core = (1 - s) * in_core_hg + s * in_core_lg;
        in_load = (1 - s) * in_load_hg + s * in_load_lg;

        // Blend in the off state over either mode, because pd closes both
        // attenuator arms whatever gain_lo is.
        off = 1 / (1 + exp(-(V(pd, vss) - vsel * V(vdd, vss)) / wsel));
        rin = (1 - off) * rin + off * rin_off;
        lin = (1 - off) * lin + off * lin_off;
        cin = (1 - off) * cin + off * cin_off;
        rt = (1 - off) * rt + off * rt_off;
        lt = (1 - off) * lt + off * lt_off;
        ct = (1 - off) * ct + off * ct_off;
        rcm = (1 - off) * rcm + off * rcm_off;
        lcm = (1 - off) * lcm + off * lcm_off;
        ccm = (1 - off) * ccm + off * ccm_off;
        g = (1 - off) * gm;
        in_core = (1 - off) * in_core;

        // input noise voltage in series with rfin
        I(input_noise) <+ V(input_noise);
        I(input_noise) <+ white_noise(en * en, "input");
        vx = V(rfin, vss) - V(input_noise);

        // series R-L-C from the noise source to vss
        I(rfin, vss) <+ V(input_current);
        I(input_current) <+ vx - rin * V(input_current) - ddt(lin * V(input_current)) - V(input_cap);
        I(input_cap) <+ ddt(cin * V(input_cap)) - V(input_current);

        // core current, positive vg pulls outp down
        vg = ain * vx;
        i = g * (vg + c3 * vg * vg * vg);
        di = ddt(i) / (2 * `M_PI * fref);

        // Put the imbalance into the common mode, so that the differential
        // current stays g times the gate voltage. With r the ratio of the
        // outp current to the inverted outn current at fref, each side carries
        // i(r-1)/(r+1) more, split into an in-phase and a quadrature part. A
        // positive imb_deg makes the outp current lead the inverted outn one.
        rho = pow(10, imb_db / 20);
        phi = imb_deg * `M_PI / 180;
        denominator = pow(rho * cos(phi) + 1, 2) + pow(rho * sin(phi), 2);
        kx = (rho * rho - 1) / denominator;
        ky = 2 * rho * sin(phi) / denominator;
        ic = kx * i + ky * di;
        I(outp, vss) <+ i + ic;
        I(outn, vss) <+ -i + ic;

        // core and load noise as differential currents, the same sense as i
        I(outp, outn) <+ white_noise(in_core * in_core, "core");
        I(outp, outn) <+ white_noise(in_load * in_load, "load");

        // differential tank across the outputs
        I(outp, outn) <+ V(outp, outn) / rt + ddt(ct * V(outp, outn)) + V(tank_current);
        I(tank_current) <+ ddt(lt * V(tank_current)) - V(outp, outn);

        // The common-mode load carries the current of the outputs' mean
        // voltage, half from each output, and sets their DC level.
        vcm = (V(outp, vdd) + V(outn, vdd)) / 2;
        I(outp, vdd) <+ (V(common_current) + ddt(ccm * vcm)) / 2;
        I(outn, vdd) <+ (V(common_current) + ddt(ccm * vcm)) / 2;
        I(common_current) <+ vcm - rcm * V(common_current) - ddt(lcm * V(common_current));

        // supply current and reference sink, the clamp with pd high
        I(vdd, vss) <+ (1 - off) * idd + off * idd_off;
        I(ibias, vss) <+ 100e-6 * V(ibias, vss) / ((1 - off) * vbias + off * vclamp);
    end
endmodule
