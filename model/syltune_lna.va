// Syltune LNA model

`include "constants.vams"
`include "disciplines.vams"

module syltune_lna_model(RFIN, SRC, OUT, IREF, CODE3, CODE2, CODE1, CODE0, VDD, VSS);
    inout RFIN, SRC, OUT, IREF, CODE3, CODE2, CODE1, CODE0, VDD, VSS;
    electrical RFIN, SRC, OUT, IREF, CODE3, CODE2, CODE1, CODE0, VDD, VSS;
    electrical GATE, VCAS;

    // core admittance at the bias (S), indices rfin, gate, src, out and the
    // cascode gate, which the bias block holds through its own admittance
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

    // core drain current against gate-source and drain-source voltage
    (*type="instance"*) parameter real beta = 0.05;
    (*type="instance"*) parameter real vth = 0.45;
    (*type="instance"*) parameter real nvt = 0.04 from (0:inf);
    (*type="instance"*) parameter real theta = 0.0 from [0:inf);
    (*type="instance"*) parameter real imax = 0.02 from (0:inf);
    (*type="instance"*) parameter real kmax = 2.0 from (0:inf);
    (*type="instance"*) parameter real vknee = 0.2 from (0:inf);
    (*type="instance"*) parameter real sharp = 1.0 from (0:inf);
    (*type="instance"*) parameter real vds0 = 1.8 from (0:inf);

    // core output noise (A^2/Hz): drain to source, drain alone, source alone
    (*type="instance"*) parameter real n_os = 0.0 from [0:inf);
    (*type="instance"*) parameter real n_o = 0.0 from [0:inf);
    (*type="instance"*) parameter real n_s = 0.0 from [0:inf);

    // bias: mirror input at IREF, feed resistor to the gate, supply current
    (*type="instance"*) parameter real iref0 = 100e-6;
    (*type="instance"*) parameter real viref0 = 0.7;
    (*type="instance"*) parameter real g_iref = 1e-3;
    (*type="instance"*) parameter real c_iref = 0.0;
    (*type="instance"*) parameter real g_feed = 2e-5;
    (*type="instance"*) parameter real c_feed = 0.0;
    (*type="instance"*) parameter real g_gbias = 0.0;
    (*type="instance"*) parameter real c_gbias = 0.0;
    (*type="instance"*) parameter real n_gate = 0.0 from [0:inf);
    (*type="instance"*) parameter real vcas0 = 1.2;
    (*type="instance"*) parameter real g_vcas = 1e-4;
    (*type="instance"*) parameter real c_vcas = 0.0;
    (*type="instance"*) parameter real ivdd = 20e-6;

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

    // hold-resistor supply current at code 0 and what each bit adds (A)
    (*type="instance"*) parameter real gs_ivdd0 = 0.0;
    (*type="instance"*) parameter real gs_ivdd1 = 0.0;
    (*type="instance"*) parameter real gs_ivdd2 = 0.0;
    (*type="instance"*) parameter real gs_ivdd3 = 0.0;
    (*type="instance"*) parameter real gs_ivdd4 = 0.0;
    (*type="instance"*) parameter real d_ivdd0 = 0.0;
    (*type="instance"*) parameter real d_ivdd1 = 0.0;
    (*type="instance"*) parameter real d_ivdd2 = 0.0;
    (*type="instance"*) parameter real d_ivdd3 = 0.0;
    (*type="instance"*) parameter real d_ivdd4 = 0.0;

    // drain bank, the same from OUT to VSS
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

    // route loads of the top cell
    (*type="instance"*) parameter real cw_rfin = 0.0;
    (*type="instance"*) parameter real cw_gate = 0.0;
    (*type="instance"*) parameter real cw_src = 0.0;
    (*type="instance"*) parameter real cw_out = 0.0;

    // code pin threshold width (V)
    parameter real vcode = 0.05 from (0:inf);

    real vr, vg, vs, vo, vc, vgs, vds, vov, vdsp, knee, knee0, law, id;
    real vb, bit0, bit1, bit2, bit3;

    analog begin
        // deviations from the characterised bias
        vr = V(RFIN, VSS);
        vg = V(GATE, VSS) - viref0;
        vs = V(SRC, VSS);
        vo = V(OUT, VDD);
        vc = V(VCAS, VSS) - vcas0;

        // drain current: smooth square law, limited where the cascode runs out of
        // headroom, and a knee at low drain voltage
        vgs = V(GATE, SRC);
        vds = V(OUT, SRC);
        vov = 2.0 * nvt * ln(1.0 + limexp((vgs - vth) / (2.0 * nvt)));
        law = beta * vov * vov / (1.0 + theta * vov);
        vdsp = 0.5 * (vds + sqrt(vds * vds + 1e-4));
        knee = pow(tanh(pow(vdsp / vknee, sharp)), 1.0 / sharp);
        knee0 = pow(tanh(pow(vds0 / vknee, sharp)), 1.0 / sharp);
        id = law / pow(1.0 + pow(law / imax, kmax), 1.0 / kmax) * knee / knee0;
        I(OUT, SRC) <+ id;

        // core admittance left over from the drain current
        I(RFIN, VSS) <+ g_rr * vr + g_rg * vg + g_rs * vs + g_ro * vo + g_rc * vc;
        I(RFIN, VSS) <+ ddt(c_rr * vr + c_rg * vg + c_rs * vs + c_ro * vo + c_rc * vc);
        I(GATE, VSS) <+ g_gr * vr + g_gg * vg + g_gs * vs + g_go * vo + g_gc * vc;
        I(GATE, VSS) <+ ddt(c_gr * vr + c_gg * vg + c_gs * vs + c_go * vo + c_gc * vc);
        I(SRC, VSS) <+ g_sr * vr + g_sg * vg + g_ss * vs + g_so * vo + g_sc * vc;
        I(SRC, VSS) <+ ddt(c_sr * vr + c_sg * vg + c_ss * vs + c_so * vo + c_sc * vc);
        I(OUT, VSS) <+ g_or * vr + g_og * vg + g_os * vs + g_oo * vo + g_oc * vc;
        I(OUT, VSS) <+ ddt(c_or * vr + c_og * vg + c_os * vs + c_oo * vo + c_oc * vc);
        I(VCAS, VSS) <+ g_cr * vr + g_cg * vg + g_cs * vs + g_co * vo + g_cc * vc;
        I(VCAS, VSS) <+ ddt(c_cr * vr + c_cg * vg + c_cs * vs + c_co * vo + c_cc * vc);

        // core noise
        I(OUT, SRC) <+ white_noise(n_os, "core_drain_source");
        I(OUT, VSS) <+ white_noise(n_o, "core_drain");
        I(SRC, VSS) <+ white_noise(n_s, "core_source");

        // bias
        I(IREF, VSS) <+ iref0 + g_iref * (V(IREF, VSS) - viref0);
        I(IREF, VSS) <+ ddt(c_iref * V(IREF, VSS));
        I(IREF, GATE) <+ g_feed * V(IREF, GATE);
        I(IREF, GATE) <+ ddt(c_feed * V(IREF, GATE));
        I(GATE, VSS) <+ g_gbias * vg;
        I(GATE, VSS) <+ ddt(c_gbias * vg);
        I(GATE, VSS) <+ white_noise(n_gate, "bias_gate");
        I(VCAS, VSS) <+ g_vcas * vc;
        I(VCAS, VSS) <+ ddt(c_vcas * vc);
        I(VDD, VSS) <+ ivdd;

        // code bits, on above half the supply
        bit0 = 0.5 * (1.0 + tanh((V(CODE0, VSS) - 0.5 * V(VDD, VSS)) / vcode));
        bit1 = 0.5 * (1.0 + tanh((V(CODE1, VSS) - 0.5 * V(VDD, VSS)) / vcode));
        bit2 = 0.5 * (1.0 + tanh((V(CODE2, VSS) - 0.5 * V(VDD, VSS)) / vcode));
        bit3 = 0.5 * (1.0 + tanh((V(CODE3, VSS) - 0.5 * V(VDD, VSS)) / vcode));

        // gate-source bank
        vb = V(GATE, SRC) - viref0;
        I(GATE, SRC) <+ gs_g0 * vb;
        I(GATE, SRC) <+ ddt(gs_c0 * vb);
        I(GATE, SRC) <+ bit0 * gs_gbit0 * vb;
        I(GATE, SRC) <+ bit0 * ddt(gs_cbit0 * vb);
        I(GATE, SRC) <+ bit1 * gs_gbit1 * vb;
        I(GATE, SRC) <+ bit1 * ddt(gs_cbit1 * vb);
        I(GATE, SRC) <+ bit2 * gs_gbit2 * vb;
        I(GATE, SRC) <+ bit2 * ddt(gs_cbit2 * vb);
        I(GATE, SRC) <+ bit3 * gs_gbit3 * vb;
        I(GATE, SRC) <+ bit3 * ddt(gs_cbit3 * vb);
        I(GATE, VSS) <+ gv_g0 * vg;
        I(GATE, VSS) <+ ddt(gv_c0 * vg);
        I(GATE, VSS) <+ bit0 * gv_gbit0 * vg;
        I(GATE, VSS) <+ bit0 * ddt(gv_cbit0 * vg);
        I(GATE, VSS) <+ bit1 * gv_gbit1 * vg;
        I(GATE, VSS) <+ bit1 * ddt(gv_cbit1 * vg);
        I(GATE, VSS) <+ bit2 * gv_gbit2 * vg;
        I(GATE, VSS) <+ bit2 * ddt(gv_cbit2 * vg);
        I(GATE, VSS) <+ bit3 * gv_gbit3 * vg;
        I(GATE, VSS) <+ bit3 * ddt(gv_cbit3 * vg);
        I(SRC, VSS) <+ sv_g0 * vs;
        I(SRC, VSS) <+ ddt(sv_c0 * vs);
        I(SRC, VSS) <+ bit0 * sv_gbit0 * vs;
        I(SRC, VSS) <+ bit0 * ddt(sv_cbit0 * vs);
        I(SRC, VSS) <+ bit1 * sv_gbit1 * vs;
        I(SRC, VSS) <+ bit1 * ddt(sv_cbit1 * vs);
        I(SRC, VSS) <+ bit2 * sv_gbit2 * vs;
        I(SRC, VSS) <+ bit2 * ddt(sv_cbit2 * vs);
        I(SRC, VSS) <+ bit3 * sv_gbit3 * vs;
        I(SRC, VSS) <+ bit3 * ddt(sv_cbit3 * vs);

        // drain bank
        I(OUT, VSS) <+ d_g0 * vo;
        I(OUT, VSS) <+ ddt(d_c0 * vo);
        I(OUT, VSS) <+ bit0 * d_gbit0 * vo;
        I(OUT, VSS) <+ bit0 * ddt(d_cbit0 * vo);
        I(OUT, VSS) <+ bit1 * d_gbit1 * vo;
        I(OUT, VSS) <+ bit1 * ddt(d_cbit1 * vo);
        I(OUT, VSS) <+ bit2 * d_gbit2 * vo;
        I(OUT, VSS) <+ bit2 * ddt(d_cbit2 * vo);
        I(OUT, VSS) <+ bit3 * d_gbit3 * vo;
        I(OUT, VSS) <+ bit3 * ddt(d_cbit3 * vo);

        // hold currents, through the on switches
        I(VDD, SRC) <+ gs_ivdd0 + bit0 * gs_ivdd1 + bit1 * gs_ivdd2 + bit2 * gs_ivdd3 + bit3 * gs_ivdd4;
        I(VDD, VSS) <+ d_ivdd0 + bit0 * d_ivdd1 + bit1 * d_ivdd2 + bit2 * d_ivdd3 + bit3 * d_ivdd4;

        // routes
        I(RFIN, VSS) <+ ddt(cw_rfin * V(RFIN, VSS));
        I(GATE, VSS) <+ ddt(cw_gate * V(GATE, VSS));
        I(SRC, VSS) <+ ddt(cw_src * V(SRC, VSS));
        I(OUT, VSS) <+ ddt(cw_out * V(OUT, VSS));
    end
endmodule
