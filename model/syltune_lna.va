// Syltune LNA model

`include "constants.vams"
`include "disciplines.vams"

module syltune_lna_model(RFIN, SRC, OUT, IREF, CODE3, CODE2, CODE1, CODE0, RXEN, VDD, VSS, VSSD);
    inout RFIN, SRC, OUT, IREF, CODE3, CODE2, CODE1, CODE0, RXEN, VDD, VSS, VSSD;
    electrical RFIN, SRC, OUT, IREF, CODE3, CODE2, CODE1, CODE0, RXEN, VDD, VSS, VSSD;
    electrical GATE, VCAS, VCAS2, VHOLD;
    electrical LR, LG, LS, LO, LC, LI, LD, LV;
    electrical NG, NS, NO, ND;

    // core admittance at the bias less the drain current's own part (S), indices
    // rfin, gate, src, out and M2's own gate (VCAS2)
    (*type="instance"*) parameter real g_rr = 0.0;
    (*type="instance"*) parameter real g_rg = 0.0;
    (*type="instance"*) parameter real g_rs = 0.0;
    (*type="instance"*) parameter real g_ro = 0.0;
    (*type="instance"*) parameter real g_rc = 0.0;
    (*type="instance"*) parameter real g_gr = 0.0;
    (*type="instance"*) parameter real g_gg = 0.0;
    (*type="instance"*) parameter real g_gs = 0.0;
    (*type="instance"*) parameter real g_go = 0.0;
    (*type="instance"*) parameter real g_gc = 0.0;
    (*type="instance"*) parameter real g_sr = 0.0;
    (*type="instance"*) parameter real g_sg = 0.0;
    (*type="instance"*) parameter real g_ss = 0.0;
    (*type="instance"*) parameter real g_so = 0.0;
    (*type="instance"*) parameter real g_sc = 0.0;
    (*type="instance"*) parameter real g_or = 0.0;
    (*type="instance"*) parameter real g_og = 0.0;
    (*type="instance"*) parameter real g_os = 0.0;
    (*type="instance"*) parameter real g_oo = 0.0;
    (*type="instance"*) parameter real g_oc = 0.0;
    (*type="instance"*) parameter real g_cr = 0.0;
    (*type="instance"*) parameter real g_cg = 0.0;
    (*type="instance"*) parameter real g_cs = 0.0;
    (*type="instance"*) parameter real g_co = 0.0;
    (*type="instance"*) parameter real g_cc = 0.0;

    // core capacitance matrix (F)
    (*type="instance"*) parameter real c_rr = 0.0;
    (*type="instance"*) parameter real c_rg = 0.0;
    (*type="instance"*) parameter real c_rs = 0.0;
    (*type="instance"*) parameter real c_ro = 0.0;
    (*type="instance"*) parameter real c_rc = 0.0;
    (*type="instance"*) parameter real c_gr = 0.0;
    (*type="instance"*) parameter real c_gg = 0.0;
    (*type="instance"*) parameter real c_gs = 0.0;
    (*type="instance"*) parameter real c_go = 0.0;
    (*type="instance"*) parameter real c_gc = 0.0;
    (*type="instance"*) parameter real c_sr = 0.0;
    (*type="instance"*) parameter real c_sg = 0.0;
    (*type="instance"*) parameter real c_ss = 0.0;
    (*type="instance"*) parameter real c_so = 0.0;
    (*type="instance"*) parameter real c_sc = 0.0;
    (*type="instance"*) parameter real c_or = 0.0;
    (*type="instance"*) parameter real c_og = 0.0;
    (*type="instance"*) parameter real c_os = 0.0;
    (*type="instance"*) parameter real c_oo = 0.0;
    (*type="instance"*) parameter real c_oc = 0.0;
    (*type="instance"*) parameter real c_cr = 0.0;
    (*type="instance"*) parameter real c_cg = 0.0;
    (*type="instance"*) parameter real c_cs = 0.0;
    (*type="instance"*) parameter real c_co = 0.0;
    (*type="instance"*) parameter real c_cc = 0.0;

    // core decoupling on VCAS
    (*type="instance"*) parameter real g_cv = 0.0;
    (*type="instance"*) parameter real c_cv = 0.0;

    // drain current: gate law, cascode gate, knee at low drain voltage, body effect
    (*type="instance"*) parameter real beta = 0.05;
    (*type="instance"*) parameter real vth = 0.45;
    (*type="instance"*) parameter real nvt = 0.04 from (0:inf);
    (*type="instance"*) parameter real theta = 0.0 from [0:inf);
    (*type="instance"*) parameter real imax = 0.02 from (0:inf);
    (*type="instance"*) parameter real kmax = 2.0 from (0:inf);
    (*type="instance"*) parameter real vknee = 0.2 from (0:inf);
    (*type="instance"*) parameter real sharp = 1.0 from (0:inf);
    (*type="instance"*) parameter real vds0 = 1.8 from (0:inf);
    (*type="instance"*) parameter real vgs0 = 0.7;
    (*type="instance"*) parameter real vcs0 = 1.2;
    (*type="instance"*) parameter real lam = 0.0 from [0:inf);
    (*type="instance"*) parameter real vt2 = 0.6;
    (*type="instance"*) parameter real dibl = 0.0;
    (*type="instance"*) parameter real cut_gate = 0.0;
    (*type="instance"*) parameter real eta = 0.0;

    // second- and third-order terms of the drain current about the bias (A/V^n),
    // on gate and drain deviations bounded at xw and yw
    (*type="instance"*) parameter real id0 = 1e-3 from (0:inf);
    (*type="instance"*) parameter real xw = 0.1 from (0:inf);
    (*type="instance"*) parameter real yw = 0.6 from (0:inf);
    (*type="instance"*) parameter real q20 = 0.0;
    (*type="instance"*) parameter real q11 = 0.0;
    (*type="instance"*) parameter real q02 = 0.0;
    (*type="instance"*) parameter real q30 = 0.0;
    (*type="instance"*) parameter real q21 = 0.0;
    (*type="instance"*) parameter real q12 = 0.0;
    (*type="instance"*) parameter real q03 = 0.0;

    // core output noise (A^2/Hz): drain to source, drain alone, source alone
    (*type="instance"*) parameter real n_os = 0.0 from [0:inf);
    (*type="instance"*) parameter real n_o = 0.0 from [0:inf);
    (*type="instance"*) parameter real n_s = 0.0 from [0:inf);

    // bias: mirror input as the drain law over the ratio, feed to the gate,
    // cascode gate from a divider between VDD and VSS
    (*type="instance"*) parameter real ratio = 30.0 from (0:inf);
    (*type="instance"*) parameter real viref0 = 0.7;
    (*type="instance"*) parameter real g_iref = 0.0;
    (*type="instance"*) parameter real c_iref = 0.0;
    (*type="instance"*) parameter real g_feed = 2e-5;
    (*type="instance"*) parameter real c_feed = 0.0;
    (*type="instance"*) parameter real g_gbias = 0.0;
    (*type="instance"*) parameter real c_gbias = 0.0;
    (*type="instance"*) parameter real n_gate = 0.0 from [0:inf);
    (*type="instance"*) parameter real vcas0 = 1.2;
    (*type="instance"*) parameter real g_rv = 3e-5 from [0:inf);
    (*type="instance"*) parameter real g_rd = 1e-5 from [0:inf);
    (*type="instance"*) parameter real g_vcas = 0.0;
    (*type="instance"*) parameter real c_vcas = 0.0;

    // code pins: where each bank's switches turn on, and over what width (V)
    (*type="instance"*) parameter real gs_von = 0.6;
    (*type="instance"*) parameter real gs_vwidth = 0.05 from (0:inf);
    (*type="instance"*) parameter real d_von = 0.6;
    (*type="instance"*) parameter real d_vwidth = 0.05 from (0:inf);

    // gate-source bank at code 0, and what each bit adds when on, from GATE to
    // SRC (gs), GATE to VSS (gv) and SRC to VSS (sv); only the difference
    // between a bit's states is seen at the pins, so every off state is in code 0
    (*type="instance"*) parameter real gs_g0 = 0.0;
    (*type="instance"*) parameter real gs_c0 = 0.0;
    (*type="instance"*) parameter real gs_gbit0 = 0.0;
    (*type="instance"*) parameter real gs_gbit1 = 0.0;
    (*type="instance"*) parameter real gs_gbit2 = 0.0;
    (*type="instance"*) parameter real gs_gbit3 = 0.0;
    (*type="instance"*) parameter real gs_cbit0 = 0.0;
    (*type="instance"*) parameter real gs_cbit1 = 0.0;
    (*type="instance"*) parameter real gs_cbit2 = 0.0;
    (*type="instance"*) parameter real gs_cbit3 = 0.0;

    (*type="instance"*) parameter real gv_g0 = 0.0;
    (*type="instance"*) parameter real gv_c0 = 0.0;
    (*type="instance"*) parameter real gv_gbit0 = 0.0;
    (*type="instance"*) parameter real gv_gbit1 = 0.0;
    (*type="instance"*) parameter real gv_gbit2 = 0.0;
    (*type="instance"*) parameter real gv_gbit3 = 0.0;
    (*type="instance"*) parameter real gv_cbit0 = 0.0;
    (*type="instance"*) parameter real gv_cbit1 = 0.0;
    (*type="instance"*) parameter real gv_cbit2 = 0.0;
    (*type="instance"*) parameter real gv_cbit3 = 0.0;

    (*type="instance"*) parameter real sv_g0 = 0.0;
    (*type="instance"*) parameter real sv_c0 = 0.0;
    (*type="instance"*) parameter real sv_gbit0 = 0.0;
    (*type="instance"*) parameter real sv_gbit1 = 0.0;
    (*type="instance"*) parameter real sv_gbit2 = 0.0;
    (*type="instance"*) parameter real sv_gbit3 = 0.0;
    (*type="instance"*) parameter real sv_cbit0 = 0.0;
    (*type="instance"*) parameter real sv_cbit1 = 0.0;
    (*type="instance"*) parameter real sv_cbit2 = 0.0;
    (*type="instance"*) parameter real sv_cbit3 = 0.0;

    // drain bank, the same from OUT to VSSD (d), OUT to VSS (dv) and VSSD to
    // VDD (dd), where its decoupling and its wells' junctions sit
    (*type="instance"*) parameter real d_g0 = 0.0;
    (*type="instance"*) parameter real d_c0 = 1e-12;
    (*type="instance"*) parameter real d_gbit0 = 0.0;
    (*type="instance"*) parameter real d_gbit1 = 0.0;
    (*type="instance"*) parameter real d_gbit2 = 0.0;
    (*type="instance"*) parameter real d_gbit3 = 0.0;
    (*type="instance"*) parameter real d_cbit0 = 0.1e-12;
    (*type="instance"*) parameter real d_cbit1 = 0.2e-12;
    (*type="instance"*) parameter real d_cbit2 = 0.4e-12;
    (*type="instance"*) parameter real d_cbit3 = 0.8e-12;

    (*type="instance"*) parameter real dv_g0 = 0.0;
    (*type="instance"*) parameter real dv_c0 = 0.0;
    (*type="instance"*) parameter real dv_gbit0 = 0.0;
    (*type="instance"*) parameter real dv_gbit1 = 0.0;
    (*type="instance"*) parameter real dv_gbit2 = 0.0;
    (*type="instance"*) parameter real dv_gbit3 = 0.0;
    (*type="instance"*) parameter real dv_cbit0 = 0.0;
    (*type="instance"*) parameter real dv_cbit1 = 0.0;
    (*type="instance"*) parameter real dv_cbit2 = 0.0;
    (*type="instance"*) parameter real dv_cbit3 = 0.0;

    (*type="instance"*) parameter real dd_g0 = 0.0;
    (*type="instance"*) parameter real dd_c0 = 0.0;
    (*type="instance"*) parameter real dd_gbit0 = 0.0;
    (*type="instance"*) parameter real dd_gbit1 = 0.0;
    (*type="instance"*) parameter real dd_gbit2 = 0.0;
    (*type="instance"*) parameter real dd_gbit3 = 0.0;
    (*type="instance"*) parameter real dd_cbit0 = 0.0;
    (*type="instance"*) parameter real dd_cbit1 = 0.0;
    (*type="instance"*) parameter real dd_cbit2 = 0.0;
    (*type="instance"*) parameter real dd_cbit3 = 0.0;

    // receive enable: where the blank unit's switch and M2's gate pull-down
    // (nfets) and M2's gate pass switch (a pfet) turn to receive (V), at the
    // supply vdd0 of the characterisation
    (*type="instance"*) parameter real vdd0 = 1.8 from (0:inf);
    (*type="instance"*) parameter real bl_von = 0.9;
    (*type="instance"*) parameter real bl_vwidth = 0.05 from (0:inf);
    (*type="instance"*) parameter real pass_von = 0.9;
    (*type="instance"*) parameter real pass_vwidth = 0.05 from (0:inf);

    // blank unit in receive (rx) and in blank (bl), from GATE to SRC (bgs),
    // GATE to VSS (bgv) and SRC to VSS (bsv)
    (*type="instance"*) parameter real bgs_grx = 0.0;
    (*type="instance"*) parameter real bgs_crx = 0.0;
    (*type="instance"*) parameter real bgs_gbl = 0.0;
    (*type="instance"*) parameter real bgs_cbl = 0.0;
    (*type="instance"*) parameter real bgv_grx = 0.0;
    (*type="instance"*) parameter real bgv_crx = 0.0;
    (*type="instance"*) parameter real bgv_gbl = 0.0;
    (*type="instance"*) parameter real bgv_cbl = 0.0;
    (*type="instance"*) parameter real bsv_grx = 0.0;
    (*type="instance"*) parameter real bsv_crx = 0.0;
    (*type="instance"*) parameter real bsv_gbl = 0.0;
    (*type="instance"*) parameter real bsv_cbl = 0.0;

    // M2's gate: pass from VCAS and pull-down to VSS, in receive and in blank
    // (S), and the blank cell's own capacitance at VCAS and VCAS2 (F)
    (*type="instance"*) parameter real g_pass_rx = 1e-3 from [0:inf);
    (*type="instance"*) parameter real g_pass_bl = 0.0 from [0:inf);
    (*type="instance"*) parameter real g_pull_rx = 0.0 from [0:inf);
    (*type="instance"*) parameter real g_pull_bl = 1e-3 from [0:inf);
    (*type="instance"*) parameter real c_pass = 0.0;
    (*type="instance"*) parameter real c_vcas2 = 0.0;

    // hold voltage: divider from VDD and its decoupling
    (*type="instance"*) parameter real g_hu = 2.5e-5 from [0:inf);
    (*type="instance"*) parameter real g_hd = 2.5e-5 from [0:inf);
    (*type="instance"*) parameter real c_hold = 0.0;

    // off units' junctions: one unit's law against its inner node's reverse
    // bias (F at zero bias, built-in V, grading), and how far the inner node
    // follows its pin's signal
    (*type="instance"*) parameter real gs_cj = 0.0 from [0:inf);
    (*type="instance"*) parameter real gs_pb = 0.7 from (0:inf);
    (*type="instance"*) parameter real gs_mj = 0.4 from [0:0.95];
    (*type="instance"*) parameter real gs_kn = 1.0 from (0:1];
    (*type="instance"*) parameter real d_cj = 0.0 from [0:inf);
    (*type="instance"*) parameter real d_pb = 0.7 from (0:inf);
    (*type="instance"*) parameter real d_mj = 0.4 from [0:0.95];
    (*type="instance"*) parameter real d_kn = 1.0 from (0:1];

    // hold resistors to VHOLD at code 0 and what each bit's on switch adds (S)
    (*type="instance"*) parameter real gs_hold0 = 0.0 from [0:inf);
    (*type="instance"*) parameter real gs_hold1 = 0.0;
    (*type="instance"*) parameter real gs_hold2 = 0.0;
    (*type="instance"*) parameter real gs_hold3 = 0.0;
    (*type="instance"*) parameter real gs_hold4 = 0.0;
    (*type="instance"*) parameter real d_hold0 = 0.0 from [0:inf);
    (*type="instance"*) parameter real d_hold1 = 0.0;
    (*type="instance"*) parameter real d_hold2 = 0.0;
    (*type="instance"*) parameter real d_hold3 = 0.0;
    (*type="instance"*) parameter real d_hold4 = 0.0;

    // route loads of the top cell
    (*type="instance"*) parameter real cw_rfin = 0.0;
    (*type="instance"*) parameter real cw_gate = 0.0;
    (*type="instance"*) parameter real cw_src = 0.0;
    (*type="instance"*) parameter real cw_out = 0.0;
    (*type="instance"*) parameter real cw_vcas = 0.0;
    (*type="instance"*) parameter real cw_vcas2 = 0.0;
    (*type="instance"*) parameter real cw_vhold = 0.0;
    (*type="instance"*) parameter real cc_rfin_gate = 0.0;
    (*type="instance"*) parameter real cc_gate_src = 0.0;
    (*type="instance"*) parameter real cc_gate_out = 0.0;
    (*type="instance"*) parameter real cc_rfin_out = 0.0;
    (*type="instance"*) parameter real cc_src_out = 0.0;

    // corner of the high pass on the small-signal conductances (s)
    parameter real tau = 50e-9 from (0:inf);

    // leak at each bias node (S), a thousandth of its bias current or less
    parameter real gleak = 1e-9 from [0:inf);

    real vr, vg, vs, vo, vc, vv, vi, vdss, vb, ur, ug, us, uo, uc;
    real vgs, vds, vcs, vov, pull, law, limit, share, knee, knee0, base, x, y, poly, id;
    real vovm, lawm, limitm, sharem, kneem;
    real g0, g1, g2, g3, h0, h1, h2, h3, rx, rp;
    real ub, jb, qb, qu;
    real ggs, ggv, gsv, gd, gdv, gdd, n11, n21, n22, m11, m21, m22, fourkt;

    analog begin
        // small-signal deviations: each node less its own slow average, so the
        // conductances fitted at the bias carry no current at DC
        I(LR, VSS) <+ V(LR, VSS) - V(RFIN, VSS);
        I(LR, VSS) <+ ddt(tau * V(LR, VSS));
        I(LG, VSS) <+ V(LG, VSS) - V(GATE, VSS);
        I(LG, VSS) <+ ddt(tau * V(LG, VSS));
        I(LS, VSS) <+ V(LS, VSS) - V(SRC, VSS);
        I(LS, VSS) <+ ddt(tau * V(LS, VSS));
        I(LO, VSS) <+ V(LO, VSS) - V(OUT, VDD);
        I(LO, VSS) <+ ddt(tau * V(LO, VSS));
        I(LC, VSS) <+ V(LC, VSS) - V(VCAS2, VSS);
        I(LC, VSS) <+ ddt(tau * V(LC, VSS));
        I(LV, VSS) <+ V(LV, VSS) - V(VCAS, VSS);
        I(LV, VSS) <+ ddt(tau * V(LV, VSS));
        I(LI, VSS) <+ V(LI, VSS) - V(IREF, VSS);
        I(LI, VSS) <+ ddt(tau * V(LI, VSS));
        I(LD, VSS) <+ V(LD, VSS) - V(VSSD, VDD);
        I(LD, VSS) <+ ddt(tau * V(LD, VSS));
        vr = V(RFIN, VSS) - V(LR, VSS);
        vg = V(GATE, VSS) - V(LG, VSS);
        vs = V(SRC, VSS) - V(LS, VSS);
        vo = V(OUT, VDD) - V(LO, VSS);
        vc = V(VCAS2, VSS) - V(LC, VSS);
        vv = V(VCAS, VSS) - V(LV, VSS);
        vi = V(IREF, VSS) - V(LI, VSS);
        vdss = V(VSSD, VDD) - V(LD, VSS);
        ur = V(RFIN, VSS);
        ug = V(GATE, VSS);
        us = V(SRC, VSS);
        uo = V(OUT, VDD);
        uc = V(VCAS2, VSS);

        // drain current: smooth square law with body effect, pulled in proportion
        // by M2's gate and cut where it runs out, and a knee at low drain voltage.
        // The cut moves with the drain (dibl) and the gate (cut_gate), because at
        // a low supply M2's gate sits near its threshold with its drain near VDD,
        // and M1's gate sets how far D1 leaves M2 above it.
        vgs = V(GATE, SRC) - eta * V(SRC, VSS);
        vds = V(OUT, SRC);
        vcs = V(VCAS2, SRC);
        vov = 2.0 * nvt * ln(1.0 + limexp((vgs - vth) / (2.0 * nvt)));
        pull = lam * (vcs - vcs0);
        law = beta * vov * vov / (1.0 + theta * vov) * (1.0 + pull + sqrt((1.0 + pull) * (1.0 + pull) + 0.01)) / (1.0 + sqrt(1.01));
        limit = imax * pow(ln(1.0 + limexp((vcs - vt2 + dibl * (vds - vds0) + cut_gate * (vgs - vgs0)) / (2.0 * nvt)))
                           / ln(1.0 + exp((vcs0 - vt2) / (2.0 * nvt))), 2.0) + 1e-15;
        share = 1.0 / pow(1.0 + pow(law / limit, kmax), 1.0 / kmax);
        knee = pow(tanh(pow(0.5 * (vds + sqrt(vds * vds + 1e-4)) / vknee, sharp)), 1.0 / sharp);
        knee0 = pow(tanh(pow(vds0 / vknee, sharp)), 1.0 / sharp);
        base = law * share * knee / knee0;

        // mixed and single terms about the bias, riding on the law
        x = xw * tanh((vgs - vgs0) / xw);
        y = yw * tanh((vds - vds0) / yw);
        poly = q20 * x * x + q11 * x * y + q02 * y * y + q30 * x * x * x + q21 * x * x * y + q12 * x * y * y + q03 * y * y * y;
        id = base * (1.0 + poly / id0);
        I(OUT, SRC) <+ id;

        // core admittance left over from the drain current, the output's to VDD;
        // the output's own conductance is mostly RL, which conducts at DC too
        I(RFIN, VSS) <+ g_rr * vr + g_rg * vg + g_rs * vs + g_ro * vo + g_rc * vc;
        I(RFIN, VSS) <+ ddt(c_rr * ur + c_rg * ug + c_rs * us + c_ro * uo + c_rc * uc);
        I(GATE, VSS) <+ g_gr * vr + g_gg * vg + g_gs * vs + g_go * vo + g_gc * vc;
        I(GATE, VSS) <+ ddt(c_gr * ur + c_gg * ug + c_gs * us + c_go * uo + c_gc * uc);
        I(SRC, VSS) <+ g_sr * vr + g_sg * vg + g_ss * vs + g_so * vo + g_sc * vc;
        I(SRC, VSS) <+ ddt(c_sr * ur + c_sg * ug + c_ss * us + c_so * uo + c_sc * uc);
        I(OUT, VSS) <+ g_or * vr + g_og * vg + g_os * vs + g_oc * vc;
        I(VDD, VSS) <+ -(g_or * vr + g_og * vg + g_os * vs + g_oc * vc);
        I(OUT, VDD) <+ g_oo * V(OUT, VDD);
        I(OUT, VDD) <+ ddt(c_or * ur + c_og * ug + c_os * us + c_oo * uo + c_oc * uc);
        I(VCAS2, VSS) <+ g_cr * vr + g_cg * vg + g_cs * vs + g_co * vo + g_cc * vc;
        I(VCAS2, VSS) <+ ddt(c_cr * ur + c_cg * ug + c_cs * us + c_co * uo + c_cc * uc);
        I(VCAS, VSS) <+ g_cv * vv;
        I(VCAS, VSS) <+ ddt(c_cv * V(VCAS, VSS));

        // core noise
        I(OUT, SRC) <+ white_noise(n_os, "core_drain_source");
        I(OUT, VSS) <+ white_noise(n_o, "core_drain");
        I(SRC, VSS) <+ white_noise(n_s, "core_source");

        // mirror: the same law at IREF, whose replica cascode's drain is IREF
        // itself, over the ratio
        vovm = 2.0 * nvt * ln(1.0 + limexp((V(IREF, VSS) - vth) / (2.0 * nvt)));
        pull = lam * (V(VCAS, VSS) - vcs0);
        lawm = beta * vovm * vovm / (1.0 + theta * vovm) * (1.0 + pull + sqrt((1.0 + pull) * (1.0 + pull) + 0.01)) / (1.0 + sqrt(1.01));
        limitm = imax * pow(ln(1.0 + limexp((V(VCAS, VSS) - vt2 + dibl * (V(IREF, VSS) - vds0)
                                             + cut_gate * (V(IREF, VSS) - vgs0)) / (2.0 * nvt)))
                            / ln(1.0 + exp((vcs0 - vt2) / (2.0 * nvt))), 2.0) + 1e-15;
        sharem = 1.0 / pow(1.0 + pow(lawm / limitm, kmax), 1.0 / kmax);
        kneem = pow(tanh(pow(0.5 * (V(IREF, VSS) + sqrt(V(IREF, VSS) * V(IREF, VSS) + 1e-4)) / vknee, sharp)), 1.0 / sharp);
        I(IREF, VSS) <+ lawm * sharem * kneem / knee0 / ratio;
        I(IREF, VSS) <+ g_iref * vi;
        I(IREF, VSS) <+ ddt(c_iref * V(IREF, VSS));

        // leaks, so that the operating point's first step ties every bias node
        I(GATE, VSS) <+ gleak * V(GATE, VSS);
        I(IREF, VSS) <+ gleak * V(IREF, VSS);
        I(VCAS, VSS) <+ gleak * V(VCAS, VSS);
        I(VCAS2, VSS) <+ gleak * V(VCAS2, VSS);

        // feed to the gate
        I(IREF, GATE) <+ g_feed * V(IREF, GATE);
        I(IREF, GATE) <+ ddt(c_feed * V(IREF, GATE));
        I(GATE, VSS) <+ g_gbias * vg;
        I(GATE, VSS) <+ ddt(c_gbias * V(GATE, VSS));
        I(GATE, VSS) <+ white_noise(n_gate, "bias_gate");

        // cascode gate divider
        I(VDD, VCAS) <+ g_rv * V(VDD, VCAS);
        I(VCAS, VSS) <+ g_rd * V(VCAS, VSS);
        I(VCAS, VSS) <+ g_vcas * vv;
        I(VCAS, VSS) <+ ddt(c_vcas * V(VCAS, VSS));

        // receive enable: rx for the nfets on the inverter's output, rp for
        // the pfet, each 1 in receive. The inverter's threshold follows the
        // supply, so that RXEN at VDD receives at a low supply too.
        rx = 0.5 * (1.0 + tanh((V(RXEN, VSS) - bl_von * V(VDD, VSS) / vdd0) / bl_vwidth));
        rp = 0.5 * (1.0 + tanh((V(RXEN, VSS) - pass_von * V(VDD, VSS) / vdd0) / pass_vwidth));

        // M2's gate, fed from VCAS in receive and pulled to VSS in blank
        I(VCAS, VCAS2) <+ (g_pass_bl + rp * (g_pass_rx - g_pass_bl)) * V(VCAS, VCAS2);
        I(VCAS2, VSS) <+ (g_pull_bl + rx * (g_pull_rx - g_pull_bl)) * V(VCAS2, VSS);
        I(VCAS, VSS) <+ ddt(c_pass * V(VCAS, VSS));
        I(VCAS2, VSS) <+ ddt(c_vcas2 * V(VCAS2, VSS));

        // hold voltage
        I(VDD, VHOLD) <+ g_hu * V(VDD, VHOLD);
        I(VHOLD, VSS) <+ g_hd * V(VHOLD, VSS);
        I(VHOLD, VSS) <+ ddt(c_hold * V(VHOLD, VSS));

        // code bits, on where the switches turn on
        g0 = 0.5 * (1.0 + tanh((V(CODE0, VSS) - gs_von) / gs_vwidth));
        g1 = 0.5 * (1.0 + tanh((V(CODE1, VSS) - gs_von) / gs_vwidth));
        g2 = 0.5 * (1.0 + tanh((V(CODE2, VSS) - gs_von) / gs_vwidth));
        g3 = 0.5 * (1.0 + tanh((V(CODE3, VSS) - gs_von) / gs_vwidth));
        h0 = 0.5 * (1.0 + tanh((V(CODE0, VSS) - d_von) / d_vwidth));
        h1 = 0.5 * (1.0 + tanh((V(CODE1, VSS) - d_von) / d_vwidth));
        h2 = 0.5 * (1.0 + tanh((V(CODE2, VSS) - d_von) / d_vwidth));
        h3 = 0.5 * (1.0 + tanh((V(CODE3, VSS) - d_von) / d_vwidth));

        // gate-source bank and blank unit
        ggs = gs_g0 + g0 * gs_gbit0 + g1 * gs_gbit1 + g2 * gs_gbit2 + g3 * gs_gbit3
              + bgs_gbl + rx * (bgs_grx - bgs_gbl);
        ggv = gv_g0 + g0 * gv_gbit0 + g1 * gv_gbit1 + g2 * gv_gbit2 + g3 * gv_gbit3
              + bgv_gbl + rx * (bgv_grx - bgv_gbl);
        gsv = sv_g0 + g0 * sv_gbit0 + g1 * sv_gbit1 + g2 * sv_gbit2 + g3 * sv_gbit3
              + bsv_gbl + rx * (bsv_grx - bsv_gbl);
        // Each conductance between two pins is written as two contributions to
        // VSS, because OpenVAF dropped the high pass at SRC from a GATE-SRC
        // branch on these voltages (tests/test_model.py).
        vb = vg - vs;
        I(GATE, VSS) <+ ggs * vb;
        I(SRC, VSS) <+ -ggs * vb;
        I(GATE, SRC) <+ ddt((gs_c0 + g0 * gs_cbit0 + g1 * gs_cbit1 + g2 * gs_cbit2 + g3 * gs_cbit3) * V(GATE, SRC));
        I(GATE, VSS) <+ ggv * vg;
        I(GATE, VSS) <+ ddt((gv_c0 + g0 * gv_cbit0 + g1 * gv_cbit1 + g2 * gv_cbit2 + g3 * gv_cbit3) * V(GATE, VSS));
        I(SRC, VSS) <+ gsv * vs;
        I(SRC, VSS) <+ ddt((sv_c0 + g0 * sv_cbit0 + g1 * sv_cbit1 + g2 * sv_cbit2 + g3 * sv_cbit3) * V(SRC, VSS));

        // The blank unit's capacitance multiplies the voltage's derivative
        // rather than being inside it: its MIM keeps the gate's DC charge when
        // the switch opens, so switching it must inject no charge into the gate.
        I(GATE, SRC) <+ (bgs_cbl + rx * (bgs_crx - bgs_cbl)) * ddt(V(GATE, SRC));
        I(GATE, VSS) <+ (bgv_cbl + rx * (bgv_crx - bgv_cbl)) * ddt(V(GATE, VSS));
        I(SRC, VSS) <+ (bsv_cbl + rx * (bsv_crx - bsv_cbl)) * ddt(V(SRC, VSS));

        // drain bank
        gd = d_g0 + h0 * d_gbit0 + h1 * d_gbit1 + h2 * d_gbit2 + h3 * d_gbit3;
        gdv = dv_g0 + h0 * dv_gbit0 + h1 * dv_gbit1 + h2 * dv_gbit2 + h3 * dv_gbit3;
        gdd = dd_g0 + h0 * dd_gbit0 + h1 * dd_gbit1 + h2 * dd_gbit2 + h3 * dd_gbit3;
        I(OUT, VSS) <+ gd * (vo - vdss);
        I(VSSD, VSS) <+ -gd * (vo - vdss);
        I(OUT, VSSD) <+ ddt((d_c0 + h0 * d_cbit0 + h1 * d_cbit1 + h2 * d_cbit2 + h3 * d_cbit3) * V(OUT, VSSD));
        I(OUT, VSS) <+ gdv * vo;
        I(OUT, VSS) <+ ddt((dv_c0 + h0 * dv_cbit0 + h1 * dv_cbit1 + h2 * dv_cbit2 + h3 * dv_cbit3) * V(OUT, VSS));
        I(VSSD, VSS) <+ gdd * vdss;
        I(VDD, VSS) <+ -gdd * vdss;
        I(VSSD, VDD) <+ ddt((dd_c0 + h0 * dd_cbit0 + h1 * dd_cbit1 + h2 * dd_cbit2 + h3 * dd_cbit3) * V(VSSD, VDD));

        // Off units' junctions: the fitted admittance holds each at its resting
        // bias, so only the change as the inner node follows the signal is
        // added, as a charge on the pin's high-passed swing. That change made
        // about 1.4 dB of the transistors' IIP3 once the hold voltage dropped to
        // mid-supply. Written as a capacitance times ddt, it gave the model a
        // fourth implicit equation, and ngspice then held VCAS at VSS.
        ub = V(VHOLD, VSS);
        jb = pow(1.0 + max(ub, -0.5 * gs_pb) / gs_pb, -gs_mj);
        qb = gs_pb / (1.0 - gs_mj) * pow(1.0 + max(ub, -0.5 * gs_pb) / gs_pb, 1.0 - gs_mj);
        qu = gs_pb / (1.0 - gs_mj) * pow(1.0 + max(ub + gs_kn * vg, -0.5 * gs_pb) / gs_pb, 1.0 - gs_mj);
        I(GATE, VSS) <+ ddt(((1.0 - g0) + 2.0 * (1.0 - g1) + 4.0 * (1.0 - g2) + 8.0 * (1.0 - g3)) * gs_cj
                            * ((qu - qb) / gs_kn - jb * vg));
        ub = V(VHOLD, VSSD);
        jb = pow(1.0 + max(ub, -0.5 * d_pb) / d_pb, -d_mj);
        qb = d_pb / (1.0 - d_mj) * pow(1.0 + max(ub, -0.5 * d_pb) / d_pb, 1.0 - d_mj);
        qu = d_pb / (1.0 - d_mj) * pow(1.0 + max(ub + d_kn * vo, -0.5 * d_pb) / d_pb, 1.0 - d_mj);
        I(OUT, VSSD) <+ ddt(((1.0 - h0) + 2.0 * (1.0 - h1) + 4.0 * (1.0 - h2) + 8.0 * (1.0 - h3)) * d_cj
                            * ((qu - qb) / d_kn - jb * vo));

        // bank noise from the real part of each bank's two-port admittance
        // A branch of the pi network may be negative where a unit's switch
        // resistance sits between its MIM and its parasitics, so the noise is
        // drawn from the whole 2x2 matrix (its Cholesky factor), not branch by branch.
        fourkt = 4.0 * `P_K * $temperature;
        n11 = sqrt(max(ggs + ggv, 1e-18));
        n21 = -ggs / max(n11, 1e-12);
        n22 = sqrt(max(ggs + gsv - n21 * n21, 1e-18));
        I(NG, VSS) <+ V(NG, VSS);
        I(NG, VSS) <+ white_noise(fourkt, "gsbank_gate");
        I(NS, VSS) <+ V(NS, VSS);
        I(NS, VSS) <+ white_noise(fourkt, "gsbank_source");
        I(GATE, VSS) <+ n11 * V(NG, VSS);
        I(SRC, VSS) <+ n21 * V(NG, VSS) + n22 * V(NS, VSS);
        m11 = sqrt(max(gd + gdv, 1e-18));
        m21 = -gd / max(m11, 1e-12);
        m22 = sqrt(max(gd + gdd - m21 * m21, 1e-18));
        I(NO, VSS) <+ V(NO, VSS);
        I(NO, VSS) <+ white_noise(fourkt, "dbank_out");
        I(ND, VSS) <+ V(ND, VSS);
        I(ND, VSS) <+ white_noise(fourkt, "dbank_ground");
        I(OUT, VSS) <+ m11 * V(NO, VSS);
        I(VSSD, VSS) <+ m21 * V(NO, VSS) + m22 * V(ND, VSS);

        // hold currents through the on switches
        I(VHOLD, SRC) <+ (gs_hold0 + g0 * gs_hold1 + g1 * gs_hold2 + g2 * gs_hold3 + g3 * gs_hold4) * V(VHOLD, SRC);
        I(VHOLD, VSSD) <+ (d_hold0 + h0 * d_hold1 + h1 * d_hold2 + h2 * d_hold3 + h3 * d_hold4) * V(VHOLD, VSSD);

        // routes
        I(RFIN, VSS) <+ ddt(cw_rfin * V(RFIN, VSS));
        I(GATE, VSS) <+ ddt(cw_gate * V(GATE, VSS));
        I(SRC, VSS) <+ ddt(cw_src * V(SRC, VSS));
        I(OUT, VSS) <+ ddt(cw_out * V(OUT, VSS));
        I(VCAS, VSS) <+ ddt(cw_vcas * V(VCAS, VSS));
        I(VCAS2, VSS) <+ ddt(cw_vcas2 * V(VCAS2, VSS));
        I(VHOLD, VSS) <+ ddt(cw_vhold * V(VHOLD, VSS));
        I(RFIN, GATE) <+ ddt(cc_rfin_gate * V(RFIN, GATE));
        I(GATE, SRC) <+ ddt(cc_gate_src * V(GATE, SRC));
        I(GATE, OUT) <+ ddt(cc_gate_out * V(GATE, OUT));
        I(RFIN, OUT) <+ ddt(cc_rfin_out * V(RFIN, OUT));
        I(SRC, OUT) <+ ddt(cc_src_out * V(SRC, OUT));
    end
endmodule
