Trim against a spread of process points, model
==============================================

Each of 200 process points (numpy seed 20261224) perturbs the model's parameters at a corner, and the same
draw perturbs the parameters of the corner's tester point. For every point the tester's sweep was run at the
tester point, the production procedure picked a code for every 5 MHz from 285 to 345 MHz, and the picked
code's gain peak was found at the corner as in the trim record. A sample misses when any of its targets lies
more than 8 MHz from its peak or is refused by the procedure.

Made by ``python3 scripts/records_spread.py --jobs 2`` at commit 9c0c065 on 2026-12-25.

===================  =============  ======  ============  ====  ============  ===============  =======================
corner               largest (MHz)  sample  target (MHz)  code  median (MHz)  samples missing  drain current sigma (%)
===================  =============  ======  ============  ====  ============  ===============  =======================
tt_027C_1v80         -4.06          53      340           2     1.48          0                5.61
ss_085C_1v62_rclow   -4.12          187     345           2     1.29          0                5.33
ss_n40C_1v62_rchigh  -5.62          82      345           1     1.79          1                6.55
ff_n40C_1v98_rchigh  +6.44          105     345           0     1.78          1                6.68
===================  =============  ======  ============  ====  ============  ===============  =======================

Largest and median error (MHz) by target:

============  ============  ==================  ========================  ========================
target (MHz)  tt_027C_1v80  ss_085C_1v62_rclow  ss_n40C_1v62_rchigh       ff_n40C_1v98_rchigh
============  ============  ==================  ========================  ========================
285           +2.59 / 1.16  +2.02 / 0.99        -3.23 / 1.31 (1 missing)  +3.59 / 1.45 (1 missing)
290           -2.53 / 1.33  -2.17 / 1.20        -3.30 / 1.42 (1 missing)  +3.54 / 1.53 (1 missing)
295           +2.49 / 1.40  -2.28 / 1.09        -3.66 / 1.92 (1 missing)  +4.11 / 1.99 (1 missing)
300           -2.88 / 1.49  -2.51 / 1.10        -3.65 / 1.71 (1 missing)  +4.10 / 1.44 (1 missing)
305           -2.86 / 1.26  -2.77 / 1.02        -4.25 / 1.40 (1 missing)  +4.63 / 1.15 (1 missing)
310           +3.05 / 1.10  -2.79 / 1.17        -4.14 / 1.21 (1 missing)  +4.35 / 1.84 (1 missing)
315           -3.16 / 1.35  -3.21 / 1.16        -4.30 / 2.08 (1 missing)  +4.58 / 2.68 (1 missing)
320           -3.11 / 1.89  -3.09 / 1.51        -4.60 / 2.17 (1 missing)  +5.02 / 1.35 (1 missing)
325           -3.49 / 2.13  -3.12 / 1.78        -4.52 / 1.03 (1 missing)  +4.95 / 1.58 (1 missing)
330           +3.43 / 1.29  -3.47 / 1.87        -4.99 / 2.41 (1 missing)  +5.26 / 3.34 (1 missing)
335           -3.64 / 1.55  -3.66 / 1.47        -5.51 / 2.32 (1 missing)  +6.29 / 1.17 (1 missing)
340           -4.06 / 3.03  -3.91 / 1.01        -5.45 / 1.44 (1 missing)  +5.99 / 3.14 (1 missing)
345           +4.04 / 1.22  -4.12 / 1.98        -5.62 / 3.42 (1 missing)  +6.44 / 1.72 (1 missing)
============  ============  ==================  ========================  ========================

Misses:

===================  ======  ============  ====  ===========  ===========================================================================================================
corner               sample  target (MHz)  code  error (MHz)  reason
===================  ======  ============  ====  ===========  ===========================================================================================================
ss_n40C_1v62_rchigh  96      285           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      290           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      295           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      300           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      305           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      310           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      315           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      320           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      325           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      330           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      335           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      340           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      345           none  none         refused: code 15: peak region places the peak to 0.55 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      285           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      290           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      295           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      300           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      305           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      310           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      315           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      320           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      325           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      330           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      335           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      340           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      345           none  none         refused: code 15: peak region places the peak to 0.81 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
===================  ======  ============  ====  ===========  ===========================================================================================================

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
MIM mismatch, a unit                      gs_cbitN, d_cbitN                                                       0.057% (gs), 0.051% (d), over the root of the units  sw_mm_cmim, mismatch
MIM mismatch, fixed part                  gs_c0, d_c0                                                             0.025% (gs), 0.085% (d)                              sw_mm_cmim, mismatch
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
ff_027C_1v80_rchigh  ``build/records/model_ff_027C_1v80_rchigh``  2026-12-25 03:40 UTC  9c0c065  0.128            1.190
ff_n40C_1v98_rchigh  ``build/records/model_ff_n40C_1v98_rchigh``  2026-12-25 03:37 UTC  9c0c065  0.142            1.168
ss_027C_1v80_rchigh  ``build/records/model_ss_027C_1v80_rchigh``  2026-12-25 03:39 UTC  9c0c065  0.136            1.187
ss_027C_1v80_rclow   ``build/records/model_ss_027C_1v80_rclow``   2026-12-25 03:39 UTC  9c0c065  0.101            1.349
ss_085C_1v62_rclow   ``build/records/model_ss_085C_1v62_rclow``   2026-12-25 03:35 UTC  9c0c065  0.102            1.361
ss_n40C_1v62_rchigh  ``build/records/model_ss_n40C_1v62_rchigh``  2026-12-25 03:36 UTC  9c0c065  0.127            1.122
tt_027C_1v80         ``build/records/model_tt_027C_1v80``         2026-12-25 03:34 UTC  9c0c065  0.111            1.216
===================  ===========================================  ====================  =======  ===============  ================
