Trim against a spread of process points, model
==============================================

Each of 200 process points (numpy seed 20261224) perturbs the model's parameters at a corner, and the same
draw perturbs the parameters of the corner's tester point. For every point the tester's sweep was run at the
tester point, the production procedure picked a code for every 5 MHz from 285 to 345 MHz, and the picked
code's gain peak was found at the corner as in the trim record. A sample misses when any of its targets lies
more than 8 MHz from its peak or is refused by the procedure.

Made by ``python3 scripts/records.py spread --jobs 2`` at commit d234933 on 2026-12-24.

===================  =============  ======  ============  ====  ============  ===============  =======================
corner               largest (MHz)  sample  target (MHz)  code  median (MHz)  samples missing  drain current sigma (%)
===================  =============  ======  ============  ====  ============  ===============  =======================
tt_027C_1v80         +3.93          84      340           1     1.40          0                5.59
ss_085C_1v62_rclow   +3.78          126     345           1     1.38          0                5.27
ss_n40C_1v62_rchigh  -5.22          110     345           1     1.72          0                6.28
ff_n40C_1v98_rchigh  +5.96          96      330           1     1.78          0                5.77
===================  =============  ======  ============  ====  ============  ===============  =======================

Largest and median error (MHz) by target:

============  ============  ==================  ===================  ===================
target (MHz)  tt_027C_1v80  ss_085C_1v62_rclow  ss_n40C_1v62_rchigh  ff_n40C_1v98_rchigh
============  ============  ==================  ===================  ===================
285           -2.25 / 0.89  +2.11 / 0.92        -3.07 / 1.38         +3.33 / 1.54
290           -2.50 / 1.12  +2.10 / 0.94        -3.08 / 1.44         +3.35 / 1.63
295           -2.60 / 1.17  -2.08 / 1.04        -3.43 / 1.96         +4.17 / 1.86
300           +3.02 / 1.26  -2.43 / 1.39        -3.46 / 1.67         +4.25 / 1.44
305           +2.98 / 1.11  -2.61 / 1.32        -3.37 / 1.38         +4.79 / 1.20
310           +3.19 / 1.05  +2.86 / 1.68        -3.44 / 1.24         +4.73 / 1.63
315           +3.29 / 1.48  +2.74 / 1.50        -3.74 / 1.77         +4.73 / 2.17
320           +3.42 / 1.79  +3.15 / 1.58        -3.91 / 2.35         +5.26 / 1.82
325           +3.47 / 1.99  +3.06 / 1.47        -4.25 / 1.28         +4.98 / 1.20
330           +3.46 / 1.32  +3.37 / 1.25        -4.13 / 1.89         +5.96 / 2.40
335           +3.45 / 1.50  +3.31 / 1.28        -4.92 / 2.80         +5.88 / 1.91
340           +3.93 / 2.67  +3.30 / 1.61        -5.20 / 1.15         +5.63 / 1.88
345           +3.83 / 1.50  +3.78 / 2.29        -5.22 / 3.03         +5.96 / 3.45
============  ============  ==================  ===================  ===================

No sample missed the limit.

Variations
----------

The sigmas come from the SkyWater sky130 model library under $PDK_ROOT/sky130A/libs.tech/combined/continuous:
the Global Matching Monte Carlo driver and the Process Monte Carlo statistics of models_global.spice, the MIM
Capacitor Model of models_capacitors.spice (a unit's mismatch is sw_mm_cmim over the root of its area in um2,
with w and l grown by sw_cap_mim_dw), the Nmos Model of models_fet.spice (the threshold's mismatch is
sw_mm_vth0_sky130_fd_pr__nfet_01v8 over the root of l w, times the delvto geometry factor, and lint is 11.932
nm less sw_polycd), parameters_cap_nom.spice for sw_cap_mim_dw, and parameters_fet_tt.spice for sw_polycd and
sw_nsd_pw_cj. A process draw is shared by every device in a sample, and a mismatch draw is the device's own.

========================================  ======================================================================  ===================================================  ===============================================
varied                                    model parameters                                                        sigma                                                source
========================================  ======================================================================  ===================================================  ===============================================
MIM area capacitance, every MIM together  gs and d branches, c0 and every bit                                     2.7%                                                 sw_cap_mim_ca, process
MIM mismatch, a unit                      gs_cbitN, d_cbitN                                                       0.060% (gs), 0.053% (d), over the root of the units  sw_mm_cmim, mismatch
MIM mismatch, fixed part                  gs_c0, d_c0                                                             0.021% (gs), 0.049% (d)                              sw_mm_cmim, mismatch
switch junctions                          gv and sv branches                                                      2.5%                                                 sw_nsd_pw_cj, process
core capacitance                          every c_ of the core matrix                                             2.5%                                                 chosen, see below
gate length (poly CD)                     beta, as 1/Leff, with the gate bias moved to hold the mirrored current  1.5 nm a side (2.38% of Leff)                        sw_polycd, process; lint of the bins at 0.15 um
threshold, every device together          vth and the gate bias alike                                             6 mV before the geometry factor                      sw_vth0_sky130_fd_pr__nfet_01v8_mc, process
threshold mismatch of M1                  vth                                                                     0.69 mV                                              sw_mm_vth0_sky130_fd_pr__nfet_01v8, mismatch
threshold mismatch of M3                  gate bias                                                               3.99 mV                                              sw_mm_vth0_sky130_fd_pr__nfet_01v8, mismatch
========================================  ======================================================================  ===================================================  ===============================================

The kit's nfet_01v8 model gives its gate capacitance no statistical part (toxe and dlc are fixed, and the
deltox line of the subcircuit is a comment), and the core's matrix also holds CB and the drain and source
junctions. The whole matrix was therefore scaled by one draw at the junctions' 2.5%, which overstates the
gate's part. The kit's mobility and saturation velocity change only between corners, so beta varies through
the effective length alone. The last column of the first table is the sigma of the model's drain current over
the samples, which the threshold mismatch between M1 and its mirror sets.

The model's parameters came from these runs of the model bench, each made by ``signoff sim
corners/records.toml model --corner NAME --samples 0 --out build/records/model_NAME``. The last two columns
are the bench's own comparison of the model with the extracted transistors over all 16 codes (the largest
difference of peak gain and of peak frequency).

===================  ===========================================  ====================  =======  ===============  ================
corner               run folder                                   parameters written    commit   gain error (dB)  peak error (MHz)
===================  ===========================================  ====================  =======  ===============  ================
ff_027C_1v80_rchigh  ``build/records/model_ff_027C_1v80_rchigh``  2026-12-24 07:43 UTC  d234933  0.103            0.862
ff_n40C_1v98_rchigh  ``build/records/model_ff_n40C_1v98_rchigh``  2026-12-24 07:42 UTC  d234933  0.065            0.901
ss_027C_1v80_rchigh  ``build/records/model_ss_027C_1v80_rchigh``  2026-12-24 07:43 UTC  d234933  0.136            0.878
ss_027C_1v80_rclow   ``build/records/model_ss_027C_1v80_rclow``   2026-12-24 07:43 UTC  d234933  0.048            0.941
ss_085C_1v62_rclow   ``build/records/model_ss_085C_1v62_rclow``   2026-12-24 07:41 UTC  d234933  0.067            1.000
ss_n40C_1v62_rchigh  ``build/records/model_ss_n40C_1v62_rchigh``  2026-12-24 07:41 UTC  d234933  0.120            0.853
tt_027C_1v80         ``build/records/model_tt_027C_1v80``         2026-12-24 07:41 UTC  d234933  0.075            0.889
===================  ===========================================  ====================  =======  ===============  ================
