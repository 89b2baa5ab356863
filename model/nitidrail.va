// nitidrail behavioural model

`include "constants.vams"
`include "disciplines.vams"

module nitidrail_model(vin, vss, vout, vref, ibias, vddl, pd, boost, vfb_div, vfb, gl_pd);
    inout vin, vss, vout, vref, ibias, vddl, pd, boost, vfb_div, vfb, gl_pd;
    electrical vin, vss, vout, vref, ibias, vddl, pd, boost, vfb_div, vfb, gl_pd;
    electrical pg, x;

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

    // power-down and boost controls
    parameter real vswitch = 0.02 from (0:inf);
    parameter real rpullup = 20e3 from (0:inf);
    parameter real rdischarge = 40e3 from (0:inf);
    parameter real rlogic = 1e3 from (0:inf);

    real en, bst, ib, tail, vd, share, idiode, isource, isink, grc, vsg, vsd, vp, forward, reverse, ipass;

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

    analog begin
        // logic levels of pd and boost, centred on half of vddl
        en = 1 / (1 + exp((V(pd, vss) - 0.5 * V(vddl, vss)) / vswitch));
        bst = en / (1 + exp((0.5 * V(vddl, vss) - V(boost, vss)) / vswitch));

        // bias pin, tail and the supply current of the other legs follow the pin current
        ib = en * V(ibias, vss) / rbias;
        I(ibias, vss) <+ ib;
        tail = ib / ibias_nom * (itail + bst * (itail_boost - itail));
        I(vin, vss) <+ ib / ibias_nom * iq_other;

        // first stage, the mirror sources and the pair sinks shares of the tail current
        vd = V(vfb, vref) - vos1;
        share = tanh(gm1 * vd / itail);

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

        // Miller capacitor and nulling MOS, which saturates at ilim
        I(pg, x) <+ cc * ddt(V(pg, x));
        grc = 1 / rc + bst * (1 / rc_boost - 1 / rc);
        I(x, vout) <+ ilim * tanh(grc * V(x, vout) / ilim);

        // pass device, EKV with source and bulk at vin
        vsg = V(vin, pg);
        vsd = V(vin, vout);
        vp = (vsg - vt) / n;
        forward = pow(softplus(vp / (2 * $vt)), 2);
        reverse = pow(softplus((vp - vsd) / (2 * $vt)), 2);
        ipass = is * (forward - reverse) * (1 + lambda * abs(vsd));
        I(vin, vout) <+ ipass;

        // output capacitor, divider and the vout bias sink
        I(vout, vss) <+ cl * ddt(V(vout, vss));
        I(vout, vfb_div) <+ V(vout, vfb_div) / rtop;
        I(vfb_div, vss) <+ V(vfb_div, vss) / rbot;
        I(vout, vss) <+ en * grep * V(vout, vss);

        // power-down discharge of vout
        I(vout, vss) <+ (1 - en) * V(vout, vss) / rdischarge;

        // sequencer reset, high in power-down
        I(gl_pd, vss) <+ (V(gl_pd, vss) - (1 - en) * V(vddl, vss)) / rlogic;
    end
endmodule
