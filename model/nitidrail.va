// nitidrail behavioural model

`include "constants.vams"
`include "disciplines.vams"

module nitidrail_model(vin, vss, vout, vref, ibias, vddl, pd, boost, vfb_div, vfb, gl_pd);
    inout vin, vss, vout, vref, ibias, vddl, pd, boost, vfb_div, vfb, gl_pd;
    electrical vin, vss, vout, vref, ibias, vddl, pd, boost, vfb_div, vfb, gl_pd;
    electrical pg, x, sense, sn, gn, sp, gp, ct, tl, lag;

    // bias pin and supply current
    parameter real rbias = 620e3 from (0:inf);
    parameter real ibias_nom = 1e-6 from (0:inf);
    parameter real iq_other = 0;

    // first stage
    parameter real itail = 2e-6 from (0:inf);
    parameter real itail_boost = 4e-6 from (0:inf);
    parameter real gm1 = 25e-6 from (0:inf);
    parameter real vos1 = 0;
    parameter real go1 = 10e-9 from [0:inf);
    parameter real vsg1 = 0.6;
    parameter real vsat1 = 0.1 from (0:inf);
    parameter real cpg = 0.6e-12 from [0:inf);

    // Miller capacitor and nulling MOS
    parameter real cc = 10e-12 from (0:inf);
    parameter real rc = 22e3 from (0:inf);
    parameter real rc_boost = 10e3 from (0:inf);
    parameter real ilim = 5e-6 from (0:inf);

    // pass device
    parameter real is = 40e-6 from (0:inf);
    parameter real vt = 0.58;
    parameter real n = 1.35 from (0:inf);
    parameter real lambda = 0.06 from [0:inf);
    parameter real cgd = 0.1e-12 from [0:inf);

    // output, divider and vout bias
    parameter real cl = 50e-12 from (0:inf);
    parameter real rtop = 200e3 from (0:inf);
    parameter real rbot = 1e6 from (0:inf);
    parameter real grep = 0.4e-6 from [0:inf);

    // load sense and adaptive bias
    parameter real sense_ratio = 375 from (0:inf);
    parameter real ioffset = 60e-9 from [0:inf);
    parameter real offset_knee = 0.05 from (0:inf);
    parameter real is_sense = 25e-9 from (0:inf);
    parameter real vt_sense = 0.45;
    parameter real n_sense = 1.0 from (0:inf);
    parameter real csense = 0.4e-12 from [0:inf);
    parameter real ktail = 0 from [0:inf);
    parameter real tail_ceiling = 12e-6 from (0:inf);
    parameter real tail_sharpness = 4 from (0:inf);
    parameter real krep = 0 from [0:inf);
    parameter real rep_ceiling = 1e-6 from (0:inf);
    parameter real rep_sharpness = 3 from (0:inf);
    parameter real irep = 0.5e-6 from (0:inf);
    parameter real rc_exponent = 0.5;
    parameter real ilim_exponent = 1;
    parameter real gm1_exponent = 1;

    // falling-vout path, idle while its gate line is unfed
    parameter real cf = 0 from [0:inf);
    parameter real csn = 25e-15 from [0:inf);
    parameter real is_dn = 0.4e-6 from (0:inf);
    parameter real vt_dn = 0.58;
    parameter real n_dn = 1.3 from (0:inf);
    parameter real is_cgn = 1.8e-6 from (0:inf);
    parameter real vt_cgn = 0.66;
    parameter real n_cgn = 1.15 from (0:inf);
    parameter real ifeed_n = 0 from [0:inf);
    parameter real is_gn = 0.15e-6 from (0:inf);
    parameter real vt_gn = 1.3;
    parameter real n_gn = 2.7 from (0:inf);
    parameter real cgn = 10e-15 from [0:inf);
    parameter real cgs_n = 15e-15 from [0:inf);
    parameter real km = 0.07 from [0:inf);
    parameter real lim_m = 0.36e-6 from (0:inf);
    parameter real sharp_m = 1.3 from (0:inf);

    // rising-vout path, idle while its gate line is unfed
    parameter real cu = 0 from [0:inf);
    parameter real csp = 50e-15 from [0:inf);
    parameter real is_dp = 6.7e-6 from (0:inf);
    parameter real vt_dp = 0.6;
    parameter real n_dp = 1.4 from (0:inf);
    parameter real is_cgp = 1.7e-6 from (0:inf);
    parameter real vt_cgp = 0.66;
    parameter real n_cgp = 1.3 from (0:inf);
    parameter real ileg_p = 0 from [0:inf);
    parameter real is_gp = 0.47e-6 from (0:inf);
    parameter real vt_gp = 1.37;
    parameter real n_gp = 2.8 from (0:inf);
    parameter real cgp = 10e-15 from [0:inf);
    parameter real cgs_p = 15e-15 from [0:inf);
    parameter real kn = 0.07 from [0:inf);
    parameter real lim_n = 0.46e-6 from (0:inf);
    parameter real sharp_n = 2.4 from (0:inf);

    // tail coupling, idle while its capacitor is zero
    parameter real cct = 0 from [0:inf);
    parameter real cct_node = 5e-15 from [0:inf);
    parameter real is_sw = 18e-6 from (0:inf);
    parameter real vt_sw = 0.64;
    parameter real n_sw = 1.23 from (0:inf);
    parameter real vtail = 0.36;
    parameter real ctail = 0.3e-12 from [0:inf);
    parameter real is_pair = 26e-6 from (0:inf);
    parameter real tail_direct = 0.5 from [0:1];
    parameter real tau_mirror = 20e-9 from (0:inf);
    parameter real tau_exponent = 0.3;

    // power-down and boost controls
    parameter real vswitch = 0.02 from (0:inf);
    parameter real rpullup = 20e3 from (0:inf);
    parameter real rdischarge = 40e3 from (0:inf);
    parameter real rlogic = 1e3 from (0:inf);

    real en, bst, ib, tail, level, vd, share, idiode, isource, isink, grc, ipass;
    real isense, excess, tail_add, rep_add, replica, ilim_now;
    real idn, icgn, idp, icgp, copy_m, copy_n;
    real pair_level, ipair, icouple, idirect, imirror, tau_now;

    analog function real softplus;
        input arg;
        real arg;
        begin
            if (arg > 40)
                softplus = arg;
            else
                softplus = ln(1 + exp(arg));
        end
    endfunction

    // EKV drain current from bulk-referred voltages, magnitudes for a PMOS
    analog function real ekv;
        input spec, threshold, slope, vgb, vsb, vdb;
        real spec, threshold, slope, vgb, vsb, vdb, pinch;
        begin
            pinch = (vgb - threshold) / slope;
            ekv = spec * (pow(softplus((pinch - vsb) / (2 * $vt)), 2) - pow(softplus((pinch - vdb) / (2 * $vt)), 2));
        end
    endfunction

    // gain with a smooth ceiling
    analog function real capped;
        input current, gain, ceiling, sharpness;
        real current, gain, ceiling, sharpness, linear;
        begin
            linear = gain * max(current, 0);
            capped = linear / pow(1 + pow(linear / ceiling, sharpness), 1 / sharpness);
        end
    endfunction

    analog begin
        // logic levels of pd and boost, centred on half of vddl
        en = 1 / (1 + exp((V(pd, vss) - 0.5 * V(vddl, vss)) / vswitch));
        bst = en / (1 + exp((0.5 * V(vddl, vss) - V(boost, vss)) / vswitch));

        // pass device, EKV with source and bulk at vin
        ipass = ekv(is, vt, n, V(vin, pg), 0, V(vin, vout)) * (1 + lambda * abs(V(vin, vout)));
        I(vin, vout) <+ ipass;

        // load sense and adaptive bias
        // The offset leg takes the sense current first, and only the excess reaches the mirror diode.
        isense = en * ipass / sense_ratio;
        I(vin, sense) <+ isense;
        I(sense, vss) <+ en * ioffset * (1 - exp(-V(sense, vss) / offset_knee));
        excess = ekv(is_sense, vt_sense, n_sense, V(sense, vss), 0, V(sense, vss));
        I(sense, vss) <+ excess;
        I(sense, vss) <+ csense * ddt(V(sense, vss));
        I(sense, vss) <+ (1 - en) * V(sense, vss) / rdischarge;
        tail_add = capped(excess, ktail, tail_ceiling, tail_sharpness);
        rep_add = capped(excess, krep, rep_ceiling, rep_sharpness);

        // bias pin, tail and the supply current of the other legs follow the pin current
        ib = en * V(ibias, vss) / rbias;
        I(ibias, vss) <+ ib;
        tail = ib / ibias_nom * (itail + bst * (itail_boost - itail)) + tail_add;
        I(vin, vss) <+ ib / ibias_nom * iq_other;

        // first stage, the mirror sources and the pair sinks shares of the tail current
        // the pair's transconductance scales as (tail / itail)^gm1_exponent
        vd = V(vfb, vref) - vos1;
        level = max(tail / itail, 1e-3);
        share = tanh(gm1 * pow(level, gm1_exponent - 1) * vd / itail);

        // the mirror output and the pair lose their current within vsat1 of the rails
        idiode = 0.5 * tail * (1 + share);
        isource = idiode * tanh(max(V(vin, pg), 0) / vsat1);
        isink = 0.5 * tail * (1 - share) * tanh(max(V(pg, vss), 0) / vsat1);
        I(vin, vss) <+ idiode;
        I(vin, pg) <+ isource;
        I(pg, vss) <+ isink;
        I(vin, pg) <+ en * go1 * (V(vin, pg) - vsg1);
        I(pg, vin) <+ cpg * ddt(V(pg, vin));
        I(pg, vout) <+ cgd * ddt(V(pg, vout));

        // power-down pull-up of the pass gate
        I(pg, vin) <+ (1 - en) * V(pg, vin) / rpullup;

        // Miller capacitor and nulling MOS, scaled by the replica current
        replica = 1 + rep_add / irep;
        I(pg, x) <+ cc * ddt(V(pg, x));
        grc = pow(replica, rc_exponent) / rc + bst * (1 / rc_boost - 1 / rc);
        ilim_now = ilim * pow(replica, ilim_exponent);
        I(x, vout) <+ ilim_now * tanh(grc * V(x, vout) / ilim_now);

        // falling-vout path, Cf into the source of a common-gate NMOS on pg
        I(vout, sn) <+ cf * ddt(V(vout, sn));
        I(sn, vss) <+ csn * ddt(V(sn, vss));
        idn = ekv(is_dn, vt_dn, n_dn, V(sn, vss), 0, V(sn, vss));
        I(sn, vss) <+ idn;
        icgn = ekv(is_cgn, vt_cgn, n_cgn, V(gn, vss), V(sn, vss), V(pg, vss));
        I(pg, sn) <+ icgn;

        // rising-vout path, Cu into the source of a common-gate PMOS on pg
        I(vout, sp) <+ cu * ddt(V(vout, sp));
        I(vin, sp) <+ csp * ddt(V(vin, sp));
        idp = ekv(is_dp, vt_dp, n_dp, V(vin, sp), 0, V(vin, sp));
        I(vin, sp) <+ idp;
        icgp = ekv(is_cgp, vt_cgp, n_cgp, V(vin, gp), V(vin, sp), V(vin, pg));
        I(sp, pg) <+ icgp;

        // gate lines, fed at rest and by a limited copy of the other path's diode
        copy_m = capped(idp, km, lim_m, sharp_m);
        copy_n = capped(idn, kn, lim_n, sharp_n);
        I(vin, gn) <+ en * (ifeed_n + copy_m);
        I(gn, vss) <+ ekv(is_gn, vt_gn, n_gn, V(gn, vss), 0, V(gn, vss));
        I(gn, vss) <+ cgn * ddt(V(gn, vss));
        I(gn, sn) <+ cgs_n * ddt(V(gn, sn));
        I(gp, vss) <+ en * (ileg_p + copy_n);
        I(vin, gp) <+ ekv(is_gp, vt_gp, n_gp, V(vin, gp), 0, V(vin, gp));
        I(vin, gp) <+ cgp * ddt(V(vin, gp));
        I(sp, gp) <+ cgs_p * ddt(V(sp, gp));

        // tail coupling
        // Nodes ct and tl carry the departure of the capacitor's plate and of the tail from the tail's
        // rest level vtail, so that both rest at 0 V.
        I(vout, ct) <+ cct * ddt(V(vout, ct));
        I(ct, vss) <+ cct_node * ddt(V(ct, vss));
        I(ct, vss) <+ 1e-12 * V(ct, vss);
        I(tl, ct) <+ ekv(is_sw, vt_sw, n_sw, V(vout, vss), vtail + V(ct, vss), vtail + V(tl, vss));
        I(tl, vss) <+ ctail * ddt(V(tl, vss));
        I(tl, vss) <+ 1e-12 * V(tl, vss);

        // the pair, an EKV device driven at its source, carries the tail at rest and more as tl falls
        pair_level = sqrt(max(tail, 1e-15) / is_pair);
        ipair = is_pair * pow(softplus(ln(exp(pair_level) - 1) - V(tl, vss) / (2 * $vt)), 2);
        icouple = ipair - max(tail, 1e-15);
        I(vss, tl) <+ icouple;

        // The vref side takes its share from pg at once. The mirror returns the rest after a lag,
        // which the lag node holds as 1 V per uA and which shortens as the mirror current grows.
        idirect = tail_direct * (1 - share) * icouple;
        imirror = (1 - tail_direct) * (1 + share) * icouple;
        I(pg, vss) <+ idirect * tanh(max(V(pg, vss), 0) / vsat1);
        I(vin, vss) <+ imirror;
        tau_now = tau_mirror * pow(max((idiode + imirror) / (0.5 * itail), 1e-3), -tau_exponent);
        I(lag, vss) <+ 1e-12 * ddt(V(lag, vss));
        I(lag, vss) <+ 1e-12 * (V(lag, vss) - 1e6 * imirror) / tau_now;
        I(vin, pg) <+ 1e-6 * V(lag, vss) * tanh(max(V(vin, pg), 0) / vsat1);

        // output capacitor, divider and the vout bias sink
        I(vout, vss) <+ cl * ddt(V(vout, vss));
        I(vout, vfb_div) <+ V(vout, vfb_div) / rtop;
        I(vfb_div, vss) <+ V(vfb_div, vss) / rbot;
        I(vout, vss) <+ en * grep * V(vout, vss) + rep_add;

        // power-down discharge of vout
        I(vout, vss) <+ (1 - en) * V(vout, vss) / rdischarge;

        // sequencer reset, high in power-down
        I(gl_pd, vss) <+ (V(gl_pd, vss) - (1 - en) * V(vddl, vss)) / rlogic;
    end
endmodule
