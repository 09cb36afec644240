Trim against a spread of process points, model
==============================================

Each of 200 process points (numpy seed 20261224) perturbs the model's parameters at a corner, and the same
draw perturbs the parameters of the corner's tester point. For every point the tester's sweep was run at the
tester point, the production procedure picked a code for every 5 MHz from 285 to 345 MHz, and the picked
code's gain peak was found at the corner as in the trim record. A sample misses when any of its targets lies
more than 8 MHz from its peak or is refused by the procedure.

Made by ``python3 scripts/records_spread.py --jobs 2`` at commit 679530e on 2026-12-25.

===================  =============  ======  ============  ====  ============  ===============  =======================
corner               largest (MHz)  sample  target (MHz)  code  median (MHz)  samples missing  drain current sigma (%)
===================  =============  ======  ============  ====  ============  ===============  =======================
tt_027C_1v80         +4.02          137     340           1     1.51          0                5.59
ss_085C_1v62_rclow   -3.94          6       340           2     1.30          0                5.27
ss_n40C_1v62_rchigh  -4.99          36      345           1     1.77          1                6.28
ff_n40C_1v98_rchigh  +6.79          81      345           0     1.79          1                5.77
===================  =============  ======  ============  ====  ============  ===============  =======================

Largest and median error (MHz) by target:

============  ============  ==================  ========================  ========================
target (MHz)  tt_027C_1v80  ss_085C_1v62_rclow  ss_n40C_1v62_rchigh       ff_n40C_1v98_rchigh
============  ============  ==================  ========================  ========================
285           +2.26 / 1.17  +2.01 / 0.98        -3.03 / 1.25 (1 missing)  +3.62 / 1.37 (1 missing)
290           +2.54 / 1.43  +2.09 / 1.21        -2.98 / 1.30 (1 missing)  +4.28 / 1.48 (1 missing)
295           -2.98 / 1.42  +2.16 / 1.06        -3.54 / 1.94 (1 missing)  +4.30 / 2.06 (1 missing)
300           -3.01 / 1.58  -2.37 / 1.10        -3.51 / 1.74 (1 missing)  +4.24 / 1.51 (1 missing)
305           +2.93 / 1.35  -2.44 / 0.95        -3.86 / 1.45 (1 missing)  +4.58 / 1.23 (1 missing)
310           -3.05 / 1.18  -2.89 / 1.27        -3.85 / 1.21 (1 missing)  +4.82 / 1.68 (1 missing)
315           -3.18 / 1.28  -3.05 / 1.19        -3.90 / 1.87 (1 missing)  +4.70 / 2.30 (1 missing)
320           +3.36 / 1.67  -3.11 / 1.46        -4.33 / 2.40 (1 missing)  +5.27 / 1.65 (1 missing)
325           -3.54 / 2.25  -3.33 / 1.66        -4.18 / 1.17 (1 missing)  +5.42 / 1.38 (1 missing)
330           -3.57 / 1.42  -3.44 / 1.90        -4.41 / 2.25 (1 missing)  +5.48 / 3.12 (1 missing)
335           +3.77 / 1.29  -3.59 / 1.46        -4.91 / 2.50 (1 missing)  +6.47 / 1.41 (1 missing)
340           +4.02 / 2.91  -3.94 / 1.07        -4.85 / 1.39 (1 missing)  +6.30 / 2.87 (1 missing)
345           +3.89 / 1.44  -3.81 / 2.10        -4.99 / 3.36 (1 missing)  +6.79 / 2.00 (1 missing)
============  ============  ==================  ========================  ========================

Misses:

===================  ======  ============  ====  ===========  ===========================================================================================================
corner               sample  target (MHz)  code  error (MHz)  reason
===================  ======  ============  ====  ===========  ===========================================================================================================
ss_n40C_1v62_rchigh  96      285           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      290           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      295           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      300           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      305           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      310           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      315           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      320           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      325           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      330           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      335           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      340           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ss_n40C_1v62_rchigh  96      345           none  none         refused: code 15: peak region places the peak to 0.65 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      285           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      290           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      295           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      300           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      305           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      310           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      315           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      320           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      325           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      330           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      335           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      340           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
ff_n40C_1v98_rchigh  96      345           none  none         refused: code 15: peak region places the peak to 0.87 MHz RMS at 0.05 dB of tester noise, more than 0.5 MHz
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
MIM mismatch, a unit                      gs_cbitN, d_cbitN                                                       0.058% (gs), 0.052% (d), over the root of the units  sw_mm_cmim, mismatch
MIM mismatch, fixed part                  gs_c0, d_c0                                                             0.021% (gs), 0.061% (d)                              sw_mm_cmim, mismatch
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
ff_027C_1v80_rchigh  ``build/records/model_ff_027C_1v80_rchigh``  2026-12-25 01:33 UTC  679530e  0.103            0.886
ff_n40C_1v98_rchigh  ``build/records/model_ff_n40C_1v98_rchigh``  2026-12-25 01:30 UTC  679530e  0.072            0.956
ss_027C_1v80_rchigh  ``build/records/model_ss_027C_1v80_rchigh``  2026-12-25 01:32 UTC  679530e  0.125            0.884
ss_027C_1v80_rclow   ``build/records/model_ss_027C_1v80_rclow``   2026-12-25 01:31 UTC  679530e  0.057            0.886
ss_085C_1v62_rclow   ``build/records/model_ss_085C_1v62_rclow``   2026-12-25 01:29 UTC  679530e  0.074            0.938
ss_n40C_1v62_rchigh  ``build/records/model_ss_n40C_1v62_rchigh``  2026-12-25 01:29 UTC  679530e  0.113            0.893
tt_027C_1v80         ``build/records/model_tt_027C_1v80``         2026-12-25 01:28 UTC  679530e  0.080            0.859
===================  ===========================================  ====================  =======  ===============  ================
