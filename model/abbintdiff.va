// abbintdiff behavioural model
`include "constants.vams"
`include "disciplines.vams"

module abbintdiff_model(IN, OUT, VCM, IREF, EN, TRIM2, TRIM1, TRIM0, VDD, VSS);
    inout IN, OUT, VCM, IREF, EN, TRIM2, TRIM1, TRIM0, VDD, VSS;
    electrical IN, OUT, VCM, IREF, EN, TRIM2, TRIM1, TRIM0, VDD, VSS;
    electrical vint, x1, tap, gate, gn, gp, sum, x2;

    // logistic step, 0 to 1 over about 4 x width
    analog function real step;
        input x, width;
        real x, width;
        begin
            step = 0.5 * (1.0 + tanh(0.5 * x / width));
        end
    endfunction

    // smooth max(x, 0) with knee width s
    analog function real knee;
        input x, s;
        real x, s;
        begin
            if (x > 40.0 * s)
                knee = x;
            else
                knee = s * ln(1.0 + exp(x / s));
        end
    endfunction

    // integrator: C_F, input capacitance, ota_int
    parameter real cf = 1.0e-12 from (0:inf);
    parameter real cin = 3.0e-12 from [0:inf);
    parameter real a0_int = 3.0e4 from (1:inf);
    parameter real gbw_int = 70.0e6 from (0:inf);

    // differentiator: C_D, R_FD and its trim, C_FD, ota_diff
    parameter real cd = 10.0e-12 from (0:inf);
    parameter real cfd = 0.9e-12 from (0:inf);
    parameter real csum = 0.1e-12 from [0:inf);
    parameter real rfd0 = 88.0e3 from (0:inf);
    parameter real rfd_step = 3.0e3 from [0:inf);
    parameter real a0_diff = 3.0e4 from (1:inf);
    parameter real gbw_diff = 90.0e6 from (0:inf);

    // amplifier output ranges, from each rail
    parameter real vlow_int = 0.15 from [0:inf);
    parameter real vhigh_int = 0.2 from [0:inf);
    parameter real vlow_diff = 0.15 from [0:inf);
    parameter real vhigh_diff = 0.2 from [0:inf);
    parameter real rout = 100.0 from (0:inf);

    // reset loop: attenuator, proportional and integral paths, gate filter
    parameter real rtop = 976.0e3 from (0:inf);
    parameter real rbot = 24.0e3 from (0:inf);
    parameter real cz = 20.0e-12 from (0:inf);
    parameter real cgate = 0.5e-12 from (0:inf);
    parameter real gm_filter = 20.0e-9 from (0:inf);
    parameter real if_max = 1.6e-9 from (0:inf);
    parameter real rg = 1.0e6 from (0:inf);
    parameter real cg = 10.0e-12 from (0:inf);
    parameter real rshift = 1.7e6 from [0:inf);

    // reset devices: class-AB law around the quiescent gate level, one slope factor each side
    parameter real iq = 3.0e-9 from (0:inf);
    parameter real n_source = 1.2 from (0:inf);
    parameter real n_sink = 2.0 from (0:inf);
    parameter real vq = 0.8;

    // acquisition: each boost outside its side of VINT's window, and the precharge towards the gate
    // window only in the direction of the boost that is on
    parameter real ib_low = 10.0e-9 from [0:inf);
    parameter real ib_high = 10.0e-9 from [0:inf);
    parameter real frac_low = 0.2 from (0:1);
    parameter real frac_high = 0.8 from (0:1);
    parameter real width_low = 0.035 from (0:inf);
    parameter real width_high = 0.035 from (0:inf);
    parameter real ipre_up = 400.0e-9 from [0:inf);
    parameter real ipre_down = 400.0e-9 from [0:inf);
    parameter real vwin_centre = 0.9;
    parameter real vwin = 0.1 from (0:inf);
    parameter real vwin_edge = 1.0e-3 from (0:inf);

    // mid-rail, reference pin, supply
    parameter real vcm_offset = 0.0;
    parameter real rvcm = 20.0 from (0:inf);
    parameter real riref = 80.0e3 from (0:inf);
    parameter real idd = 0.9e-3 from [0:inf);

    real cx, gm1, gm2, en, vsupply, ut, code, rfd, u, high, low;

    analog begin
        // internal amplifier nodes work at nanofarads, so that the output clamps draw little
        cx = 1.0e-9;
        ut = $vt;
        vsupply = V(VDD, VSS);
        en = step(V(EN, VSS) - 0.5 * vsupply, 0.05);

        // mid-rail buffer, reference pin, supply current
        I(VCM, VSS) <+ (V(VCM, VSS) - 0.5 * vsupply - vcm_offset) / rvcm;
        I(IREF, VSS) <+ V(IREF, VSS) / riref;
        I(VDD, VSS) <+ en * idd;

        // ota_int: one pole at gbw / a0, output clamped to its range
        gm1 = `M_TWO_PI * gbw_int * cx;
        I(x1, VSS) <+ -en * gm1 * V(VCM, IN);
        I(x1, VCM) <+ V(x1, VCM) * gm1 / a0_int;
        I(x1, VSS) <+ cx * ddt(V(x1, VSS));
        I(x1, VSS) <+ 10.0 * (knee(V(x1, VSS) - vsupply + vhigh_int, 2.0e-3) - knee(vlow_int - V(x1, VSS), 2.0e-3));
        I(vint, VSS) <+ (V(vint, VSS) - V(x1, VSS)) / rout;

        // integrator: C_F and the amplifier's input capacitance
        I(IN, vint) <+ cf * ddt(V(IN, vint));
        I(IN, VSS) <+ cin * ddt(V(IN, VSS));

        // attenuator and proportional path
        I(vint, tap) <+ V(vint, tap) / rtop;
        I(tap, VCM) <+ V(tap, VCM) / rbot;
        I(tap, gate) <+ cz * ddt(V(tap, gate));
        I(gate, VSS) <+ cgate * ddt(V(gate, VSS));

        // integral path, limited by the output mirrors
        I(gate, VCM) <+ -en * if_max * tanh(gm_filter * V(tap, VCM) / if_max);

        // boost while VINT is outside frac_low to frac_high of the supply
        high = step(V(vint, VSS) - frac_high * vsupply, width_high);
        low = step(frac_low * vsupply - V(vint, VSS), width_low);
        I(gate, VSS) <+ -en * ib_high * high;
        I(gate, VSS) <+ en * ib_low * low;

        // precharge while the gate is outside its window around the replica, with its boost
        u = V(gate, VCM) - vwin_centre;
        I(gate, VSS) <+ -en * ipre_up * high * step(-vwin - u, vwin_edge);
        I(gate, VSS) <+ en * ipre_down * low * step(u - vwin, vwin_edge);

        // gate filters: the source's loads the gate node, the sink's hangs behind the level shift,
        // whose follower and diode add their 1/gm at the shift current
        I(gate, gn) <+ V(gate, gn) / rg;
        I(gn, VCM) <+ cg * ddt(V(gn, VCM));
        I(gp, VSS) <+ V(gp, gate) / (rg + rshift);
        I(gp, VCM) <+ cg * ddt(V(gp, VCM));

        // reset devices with their sources at IN: NMOS sources, PMOS (bulk at IN) sinks
        I(VDD, IN) <+ en * iq * limexp((V(gn, VCM) - vq) / (n_source * ut) - V(IN, VCM) / ut);
        I(IN, VSS) <+ en * iq * limexp((V(IN, VCM) - V(gp, VCM) + vq) / (n_sink * ut));

        // differentiator: C_D into R_FD at the trim code with C_FD
        code = 4.0 * step(V(TRIM2, VSS) - 0.5 * vsupply, 0.05)
             + 2.0 * step(V(TRIM1, VSS) - 0.5 * vsupply, 0.05)
             + step(V(TRIM0, VSS) - 0.5 * vsupply, 0.05);
        rfd = rfd0 + rfd_step * code;
        I(vint, sum) <+ cd * ddt(V(vint, sum));
        I(sum, OUT) <+ V(sum, OUT) / rfd + cfd * ddt(V(sum, OUT));
        I(sum, VSS) <+ csum * ddt(V(sum, VSS));

        // ota_diff
        gm2 = `M_TWO_PI * gbw_diff * cx;
        I(x2, VSS) <+ -en * gm2 * V(VCM, sum);
        I(x2, VCM) <+ V(x2, VCM) * gm2 / a0_diff;
        I(x2, VSS) <+ cx * ddt(V(x2, VSS));
        I(x2, VSS) <+ 10.0 * (knee(V(x2, VSS) - vsupply + vhigh_diff, 2.0e-3) - knee(vlow_diff - V(x2, VSS), 2.0e-3));
        I(OUT, VSS) <+ (V(OUT, VSS) - V(x2, VSS)) / rout;
    end
endmodule
