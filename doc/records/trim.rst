Trim against every MHz, model
=============================

The production procedure (``pick_code`` in python/syltune/trim.py) was fed the tester's sweep of the model,
codes 0, 5, 10 and 15 from 250 to 380 MHz in 0.5 MHz steps, at each corner's tester point, which has the
corner's process and passives at 27 C and 1.80 V. It picked a code for every MHz from 285 to 345 MHz. Each
picked code was then simulated on the model at the corner's own temperature and supply, and its gain peak was
found on a 0.25 MHz sweep and then on a 0.01 MHz sweep within 1 MHz of it. The peak error is the peak less the
target, and the specification allows 8 MHz either way. Targets that pick the same code share one simulation of
it.

Made by ``python3 scripts/records_trim.py --jobs 2`` at commit 9c0c065 on 2026-12-25.

===================  =============  ===============  ====  ============  ======  ============
corner               largest (MHz)  at target (MHz)  code  median (MHz)  misses  codes picked
===================  =============  ===============  ====  ============  ======  ============
tt_027C_1v80         -3.64          333              3     1.44          0       1 to 11
ss_085C_1v62_rclow   -3.73          344              2     1.32          0       1 to 13
ss_n40C_1v62_rchigh  -5.27          338              2     1.73          0       1 to 9
ff_n40C_1v98_rchigh  +5.37          338              1     1.64          0       1 to 9
===================  =============  ===============  ====  ============  ======  ============

No target missed the limit.

The model's parameters came from these runs of the model bench, each made by ``signoff sim
corners/records.toml model --corner NAME --samples 0 --out build/records/model_NAME``. The last two columns
are the bench's own comparison of the model with the extracted transistors over all 16 codes (the largest
difference of peak gain and of peak frequency).

===================  ===========================================  ====================  =======  ===============  ================
corner               run folder                                   parameters written    commit   gain error (dB)  peak error (MHz)
===================  ===========================================  ====================  =======  ===============  ================
ff_027C_1v80_rchigh  ``build/records/model_ff_027C_1v80_rchigh``  2026-12-25 03:33 UTC  9c0c065  0.128            1.190
ff_n40C_1v98_rchigh  ``build/records/model_ff_n40C_1v98_rchigh``  2026-12-25 03:29 UTC  9c0c065  0.142            1.168
ss_027C_1v80_rchigh  ``build/records/model_ss_027C_1v80_rchigh``  2026-12-25 03:32 UTC  9c0c065  0.136            1.187
ss_027C_1v80_rclow   ``build/records/model_ss_027C_1v80_rclow``   2026-12-25 03:30 UTC  9c0c065  0.101            1.349
ss_085C_1v62_rclow   ``build/records/model_ss_085C_1v62_rclow``   2026-12-25 03:27 UTC  9c0c065  0.102            1.361
ss_n40C_1v62_rchigh  ``build/records/model_ss_n40C_1v62_rchigh``  2026-12-25 03:28 UTC  9c0c065  0.127            1.122
tt_027C_1v80         ``build/records/model_tt_027C_1v80``         2026-12-25 03:25 UTC  9c0c065  0.111            1.216
===================  ===========================================  ====================  =======  ===============  ================
