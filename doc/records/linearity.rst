Compression and IIP3 against code, model
========================================

Every code was driven at its own gain peak on the model at tt_027C_1v80, with the tones centred on the nearest
0.5 MHz so that the record holds whole cycles. The input 1 dB point is the available power of a single tone at
which the gain from the EMF falls 1 dB under its value at -40 dBm. It was found on a ladder of levels in 2 dB
steps from -30 to 0 dBm and then in 0.25 dB steps inside the step that crosses, with linear interpolation
between the two levels either side. IIP3 is taken as benches/iip3.py takes it (measure.two_tone and
measure.iip3_dbm, the lower side), with two tones 2 MHz apart at -40 dBm a tone and the IM3 slope up to -35
dBm on each side. The two tones were run with ngspice's default tolerances and again with reltol=1e-6
vntol=1e-10 abstol=1e-15. An IIP3 is given only where both runs hold the IM3 products 40 dB over the fit's own
floor (what it finds in the source, as iip3.py checks), put every slope between 2.5 and 3.5, and agree within
1 dB.

Made by ``python3 scripts/records.py linearity --jobs 2`` at commit d234933 on 2026-12-24.

====  ==========  =================  ====================  ================  ===================  ===================  =============================  =================  =================  ===========================  ============
code  peak (MHz)  tones about (MHz)  gain at -40 dBm (dB)  1 dB point (dBm)  IIP3, default (dBm)  IM3 slopes, default  IM3 at -40 dBm, default (dBc)  IIP3, tight (dBm)  IM3 slopes, tight  IM3 at -40 dBm, tight (dBc)  IIP3 (dBm)
====  ==========  =================  ====================  ================  ===================  ===================  =============================  =================  =================  ===========================  ============
0     352.03      352                30.43                 -20.71            2.30                 3.21 / 3.15          -84.6                          2.50               1.97 / 2.00        -85.0                        not resolved
1     344.32      344.5              30.32                 -20.60            3.49                 3.13 / 3.09          -87.0                          3.44               1.30 / 1.27        -86.9                        not resolved
2     336.53      336.5              30.18                 -20.47            4.34                 2.91 / 2.88          -88.7                          4.34               0.17 / -1.06       -88.7                        not resolved
3     329.75      330                30.08                 -20.39            5.27                 2.35 / 2.48          -90.5                          4.58               1.85 / 1.39        -89.2                        not resolved
4     323.01      323                29.92                 -20.23            5.42                 1.07 / 1.54          -90.8                          4.50               2.42 / 2.22        -89.0                        not resolved
5     317.00      317                29.83                 -20.15            5.10                 -2.36 / -1.02        -90.2                          4.48               2.51 / 2.43        -89.0                        not resolved
6     310.87      311                29.72                 -20.05            4.75                 0.08 / -0.55         -89.5                          4.14               3.06 / 3.01        -88.3                        not resolved
7     305.49      305.5              29.64                 -19.98            4.29                 1.12 / 0.96          -88.6                          3.85               3.37 / 3.31        -87.7                        not resolved
8     299.61      299.5              29.46                 -19.80            3.99                 1.52 / 1.38          -88.0                          3.00               3.39 / 3.28        -86.0                        not resolved
9     294.78      295                29.38                 -19.74            3.67                 1.83 / 1.74          -87.3                          2.29               3.18 / 3.14        -84.6                        not resolved
10    289.82      290                29.29                 -19.65            3.26                 1.95 / 1.96          -86.5                          1.33               2.91 / 2.88        -82.7                        not resolved
11    285.44      285.5              29.22                 -19.59            2.97                 2.08 / 2.11          -85.9                          0.95               2.76 / 2.73        -81.9                        not resolved
12    281.02      281                29.09                 -19.46            2.74                 2.17 / 2.20          -85.5                          0.13               2.42 / 2.40        -80.3                        not resolved
13    277.01      277                29.02                 -19.41            2.53                 2.25 / 2.29          -85.1                          -0.24              2.40 / 2.39        -79.5                        not resolved
14    272.88      273                28.93                 -19.33            2.45                 2.31 / 2.31          -84.9                          -0.60              2.20 / 2.18        -78.8                        not resolved
15    269.21      269                28.87                 -19.26            2.29                 2.36 / 2.36          -84.6                          -1.09              2.12 / 2.10        -77.8                        not resolved
====  ==========  =================  ====================  ================  ===================  ===================  =============================  =================  =================  ===========================  ============

The 1 dB point runs from -20.71 dBm (code 0) to -19.26 dBm (code 15). 16 of 16 codes give no IIP3 under the
rule above. At -40 dBm a tone the model's IM3 products lie between -90.8 and -77.8 dBc over the codes and both
settings, against -66.2 dBc from the transistors below, which puts the model's products at least 12 dB under
the transistors' in every run.

Transistors
-----------

One run of ``signoff sim signoff/syltune.toml iip3 --corner tt_027C_1v80 --samples 0 --out
build/records/iip3_tt`` (extracted core and banks, commit d234933, log written 2026-12-24 07:52 UTC) picked
code 5 for 315 MHz and gave IIP3 -6.89 dBm at 314 and 316 MHz and -40 dBm a tone, with IM3 at -66.2 dBc (-6.99
dBm at -35 dBm, IM3 slope 3.041). The model at the same code and tones gave 4.88 dBm with IM3 at -89.8 dBc and
slopes -0.92 and -0.64 (default), and 4.06 dBm with IM3 at -88.1 dBc and slopes 2.63 and 2.46 (tight), which
is not resolved (IM3 only 30.4 dB over the fit's floor with default tolerances).

The model's parameters came from these runs of the model bench, each made by ``signoff sim
corners/records.toml model --corner NAME --samples 0 --out build/records/model_NAME``. The last two columns
are the bench's own comparison of the model with the extracted transistors over all 16 codes (the largest
difference of peak gain and of peak frequency).

============  ====================================  ====================  =======  ===============  ================
corner        run folder                            parameters written    commit   gain error (dB)  peak error (MHz)
============  ====================================  ====================  =======  ===============  ================
tt_027C_1v80  ``build/records/model_tt_027C_1v80``  2026-12-24 07:41 UTC  d234933  0.075            0.889
============  ====================================  ====================  =======  ===============  ================
