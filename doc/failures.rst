Design failures
===============

Each failure met while designing, with its cause and its fix. Figures name the
bench and corner that showed them.

Tuning band too low at typical
------------------------------

The first cut, with Ld = 82 nH and a 1.5 pF fixed MIM across the gate and
source, tuned from 350 MHz (code 0) to 260 MHz (code 15) at tt_027C_1v80. The
drain node alone holds the 2 pF load and about 0.5 pF of M2, RL and bank
residuals, so 82 nH could not reach 370 MHz at code 0. Ld was cut to 68 nH, a
fixed MIM was added to the drain bank to set code 0 exactly, and the
gate-source fixed MIM was made smaller. The band then ran from 373 to 272 MHz.

Code 15 short of its reach at the low-capacitance corner
--------------------------------------------------------

At ss_085C_1v62_rclow every MIM is about 11.5% smaller, and code 15 peaked at
283 MHz against the 281 MHz the reach needs. Both fixed MIMs were enlarged to
move the whole range down by about 1.5%.

In-band step over 9.7 MHz at the high-capacitance corners
---------------------------------------------------------

The sweep bench gave 10.2 MHz at ff_n40C_1v98_rchigh and 9.97 MHz at
ss_n40C_1v62_rchigh for the largest gain-peak step inside 285 to 345 MHz. At
cap high every unit's on-minus-off capacitance grows with the MIM, and the step
near 345 MHz grows with it, while code 0 still peaked 14 MHz above its 349 MHz
reach. The units were made about 3% smaller and both fixed parts about 4%
larger, which spends that spare reach: code 0 now peaks at 355.9 MHz and the
largest step is 9.34 MHz at ff_n40C_1v98_rchigh.

Drain-tank Q not measurable from the -3 dB width
------------------------------------------------

The sweep bench first took the drain tank's Q from the -3 dB width of the
output impedance. With a loaded Q near 3 that width is about 110 MHz and runs
past the 235 to 400 MHz window, so the bench failed at every code. The Q is now
taken from the slope of the impedance's phase where it crosses zero
(Q = f0/2 |dphase/df|), which needs only the window around the resonance.

Input-step row too close to the natural spread
----------------------------------------------

The first input-resonance row compared each step with half the mean step.
Steps shrink with frequency cubed along the band, so the natural smallest
step (code 14 to 15) was already 0.60 of the mean, near the 0.5 bar. The
nominal step is now taken from a straight line of 1/f^2 in code at that code,
and the healthy design reads 0.93 while the gate-source fault reads 0.15.
