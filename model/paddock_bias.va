// paddock_bias: gm-servo bias generator, behavioural model fitted to block runs
`include "disciplines.vams"
`include "constants.vams"

module paddock_bias(vdd, vss, trim0, trim1, trim2, en, iout0, iout1, iout2, iout3,
                    gmr0, gmr1, gmr2, gmr3);
    inout vdd, vss, trim0, trim1, trim2, en, iout0, iout1, iout2, iout3;
    output gmr0, gmr1, gmr2, gmr3;
    electrical vdd, vss, trim0, trim1, trim2, en, iout0, iout1, iout2, iout3;
    electrical gmr0, gmr1, gmr2, gmr3;
    electrical vc, tap0, tap1, tap2, tap3;

    // reference point
    parameter real temp_nominal = 27;
    parameter real supply_nominal = 1.2;

    // core current IB and its injection k IB
    parameter real ib = 6u from (0:inf);
    parameter real ib_tc1 = 0;
    parameter real ib_tc2 = 0;
    parameter real ib_supply = 0;
    parameter real k_unit = 1.2 from (0:inf);
    parameter real k_fixed = 22 from (0:inf);
    parameter real k_supply = 0;
    parameter real chord_scale = 1 from (0:inf);
    parameter real chord_code = 0;
    parameter real chord_supply = 0;
    parameter real chord_tc1 = 0;
    parameter real chord_tc2 = 0;

    // gate string: inner units carry dV, the reference string sets Rref
    parameter real r_inner = 15k from (0:inf);
    parameter real r_inner_tc1 = 0;
    parameter real r_inner_tc2 = 0;
    parameter real rref = 90 from (0:inf);
    parameter real rref_tc1 = 0;
    parameter real rref_tc2 = 0;
    parameter real string_imbalance = 0;

    // device laws: pair half, MC diode, bias_tap diode, RF cell
    parameter real pair_is = 1u from (0:inf), pair_is_tc1 = 0, pair_is_tc2 = 0;
    parameter real pair_vt = 0.4, pair_vt_tc1 = 0, pair_vt_tc2 = 0;
    parameter real pair_n = 1.5 from (0:inf), pair_n_tc1 = 0, pair_n_tc2 = 0;
    parameter real pair_alpha = 2 from (0:inf), pair_theta = 0 from [0:inf);
    parameter real diode_is = 1u from (0:inf), diode_is_tc1 = 0, diode_is_tc2 = 0;
    parameter real diode_vt = 0.4, diode_vt_tc1 = 0, diode_vt_tc2 = 0;
    parameter real diode_n = 1.5 from (0:inf), diode_n_tc1 = 0, diode_n_tc2 = 0;
    parameter real diode_alpha = 2 from (0:inf), diode_theta = 0 from [0:inf);
    parameter real tap_is = 1u from (0:inf), tap_is_tc1 = 0, tap_is_tc2 = 0;
    parameter real tap_vt = 0.4, tap_vt_tc1 = 0, tap_vt_tc2 = 0;
    parameter real tap_n = 1.5 from (0:inf), tap_n_tc1 = 0, tap_n_tc2 = 0;
    parameter real tap_alpha = 2 from (0:inf), tap_theta = 0 from [0:inf);
    parameter real cell_is = 1u from (0:inf), cell_is_tc1 = 0, cell_is_tc2 = 0;
    parameter real cell_vt = 0.4, cell_vt_tc1 = 0, cell_vt_tc2 = 0;
    parameter real cell_n = 1.5 from (0:inf), cell_n_tc1 = 0, cell_n_tc2 = 0;
    parameter real cell_alpha = 2 from (0:inf), cell_theta = 0 from [0:inf);

    // output mirror: each output against half of PC
    parameter real mirror0 = 1, mirror1 = 1, mirror2 = 1, mirror3 = 1;
    parameter real mirror_supply = 0;
    parameter real mirror_tc1 = 0;

    // log of an EKV drain current with a free exponent and mobility
    // reduction, safe far below threshold
    // far below threshold ln(soft) is x itself, which keeps Newton's
    // iterates finite where exp(x) underflows
    analog function real log_drain;
        input v, is, vt, n, alpha, theta, phi;
        real v, is, vt, n, alpha, theta, phi, x, soft, log_soft;
        begin
            x = (v - vt) / (2 * n * phi);
            if (x < -30) begin
                soft = exp(x);
                log_soft = x;
            end else if (x > 30) begin
                soft = x;
                log_soft = ln(x);
            end else begin
                soft = ln(1 + exp(x));
                log_soft = ln(soft);
            end
            log_drain = ln(is) + alpha * log_soft - ln(1 + theta * 2 * n * phi * soft);
        end
    endfunction

    analog function real drain_gm;
        input v, is, vt, n, alpha, theta, phi;
        real v, is, vt, n, alpha, theta, phi, x, soft, log_soft, sigma, u;
        begin
            x = (v - vt) / (2 * n * phi);
            if (x > 30) begin
                soft = x;
                log_soft = ln(x);
                sigma = 1;
            end else if (x < -30) begin
                soft = exp(x);
                log_soft = x;
                sigma = soft;
            end else begin
                soft = ln(1 + exp(x));
                log_soft = ln(soft);
                sigma = 1 / (1 + exp(-x));
            end
            u = 2 * n * phi * soft;
            drain_gm = is * sigma * exp((alpha - 1) * log_soft)
                     * (alpha * (1 + theta * u) / (2 * n * phi) - theta * soft) / ((1 + theta * u) * (1 + theta * u));
        end
    endfunction

    real t, dt, phi, vsupply, dvsupply, code, on;
    real ib_t, k, dv, rin_t, rref_t;
    real pis, pvt, pn, dis, dvt, dn, tis, tvt, tn, cis, cvt, cn;
    real log_upper, log_lower, i_mc, i_pc, mirror_t;
    real i0, i1, i2, i3;

    analog begin
        t = $temperature;
        dt = t - (temp_nominal + `P_CELSIUS0);
        phi = $vt;
        vsupply = V(vdd, vss);
        dvsupply = vsupply - supply_nominal;

        // trim code from three static pins
        code = 0.5 * (1 + tanh((V(trim0, vss) - 0.5 * vsupply) / 0.02))
             + 1.0 * (1 + tanh((V(trim1, vss) - 0.5 * vsupply) / 0.02))
             + 2.0 * (1 + tanh((V(trim2, vss) - 0.5 * vsupply) / 0.02));

        // enable, static like the trim pins
        // Only the outputs follow en, and at once: the wake and sleep times
        // are not modelled. The servo and the taps keep solving at their
        // enabled point, so Newton sees the same equations either way.
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * vsupply) / 0.02));

        // core, injection and gate step
        ib_t = ib * (1 + ib_tc1 * dt + ib_tc2 * dt * dt) * (1 + ib_supply * dvsupply);
        k = k_unit * (k_fixed + code) * (1 + k_supply * dvsupply);

        // M2's drain voltage moves with code and supply, which the pair's
        // law does not see, so the servo's k IB carries a fitted factor
        k = k * chord_scale * (1 + chord_code * code) * (1 + chord_supply * dvsupply)
              * (1 + chord_tc1 * dt + chord_tc2 * dt * dt);
        rin_t = r_inner * (1 + r_inner_tc1 * dt + r_inner_tc2 * dt * dt);
        rref_t = rref * (1 + rref_tc1 * dt + rref_tc2 * dt * dt);
        dv = ib_t * rin_t;

        // laws at this temperature
        pis = pair_is * exp(pair_is_tc1 * dt + pair_is_tc2 * dt * dt);
        pvt = pair_vt + pair_vt_tc1 * dt + pair_vt_tc2 * dt * dt;
        pn = pair_n + pair_n_tc1 * dt + pair_n_tc2 * dt * dt;
        dis = diode_is * exp(diode_is_tc1 * dt + diode_is_tc2 * dt * dt);
        dvt = diode_vt + diode_vt_tc1 * dt + diode_vt_tc2 * dt * dt;
        dn = diode_n + diode_n_tc1 * dt + diode_n_tc2 * dt * dt;
        tis = tap_is * exp(tap_is_tc1 * dt + tap_is_tc2 * dt * dt);
        tvt = tap_vt + tap_vt_tc1 * dt + tap_vt_tc2 * dt * dt;
        tn = tap_n + tap_n_tc1 * dt + tap_n_tc2 * dt * dt;
        cis = cell_is * exp(cell_is_tc1 * dt + cell_is_tc2 * dt * dt);
        cvt = cell_vt + cell_vt_tc1 * dt + cell_vt_tc2 * dt * dt;
        cn = cell_n + cell_n_tc1 * dt + cell_n_tc2 * dt * dt;

        // servo: the pair around vc carries k IB more on its upper gate.
        // Written as a log ratio so that Newton takes even steps from zero.
        log_upper = log_drain(V(vc, vss) + dv / 2, pis, pvt, pn, pair_alpha, pair_theta, phi);
        log_lower = log_drain(V(vc, vss) - dv / 2, pis, pvt, pn, pair_alpha, pair_theta, phi);
        I(vc, vss) <+ 1m * (log_upper + ln(1 - exp(log_lower - log_upper)) - ln(k * ib_t));

        // PC feeds MC and the string's imbalance; each output is half of PC.
        // The imbalance fades with MC's current, so PC stays positive on
        // Newton's way up from zero when sbot outweighs stop.
        i_mc = exp(log_drain(V(vc, vss), dis, dvt, dn, diode_alpha, diode_theta, phi));
        i_pc = i_mc + string_imbalance * ib_t * i_mc / (i_mc + ib_t);
        mirror_t = 0.5 * i_pc * (1 + mirror_supply * dvsupply) * (1 + mirror_tc1 * dt);
        i0 = mirror0 * mirror_t;
        i1 = mirror1 * mirror_t;
        i2 = mirror2 * mirror_t;
        i3 = mirror3 * mirror_t;

        // each tap diode settles where it carries its output current
        I(tap0, vss) <+ 1m * (log_drain(V(tap0, vss), tis, tvt, tn, tap_alpha, tap_theta, phi) - ln(i0));
        I(tap1, vss) <+ 1m * (log_drain(V(tap1, vss), tis, tvt, tn, tap_alpha, tap_theta, phi) - ln(i1));
        I(tap2, vss) <+ 1m * (log_drain(V(tap2, vss), tis, tvt, tn, tap_alpha, tap_theta, phi) - ln(i2));
        I(tap3, vss) <+ 1m * (log_drain(V(tap3, vss), tis, tvt, tn, tap_alpha, tap_theta, phi) - ln(i3));

        // outputs: PMOS current with a soft compliance
        I(vdd, iout0) <+ on * i0 * tanh(V(vdd, iout0) / 0.05);
        I(vdd, iout1) <+ on * i1 * tanh(V(vdd, iout1) / 0.05);
        I(vdd, iout2) <+ on * i2 * tanh(V(vdd, iout2) / 0.05);
        I(vdd, iout3) <+ on * i3 * tanh(V(vdd, iout3) / 0.05);

        // gm x Rref of each loaded RF cell
        V(gmr0, vss) <+ on * rref_t * drain_gm(V(tap0, vss), cis, cvt, cn, cell_alpha, cell_theta, phi);
        V(gmr1, vss) <+ on * rref_t * drain_gm(V(tap1, vss), cis, cvt, cn, cell_alpha, cell_theta, phi);
        V(gmr2, vss) <+ on * rref_t * drain_gm(V(tap2, vss), cis, cvt, cn, cell_alpha, cell_theta, phi);
        V(gmr3, vss) <+ on * rref_t * drain_gm(V(tap3, vss), cis, cvt, cn, cell_alpha, cell_theta, phi);
    end
endmodule
