Package and start-up on the model
=================================

The model bench's characterisation was run at each corner, and the model then stood on the board in two of the
transistors' own benches: the package bench (every supply and ground pin behind 1 nH and 0.1 ohm, S-parameters
of all 16 codes from 10 MHz to 3 GHz) and the power bench's start-up (a supply ramp from zero in 1 us at code
7, the supply current read at 20 us and averaged over 18 to 20, 23 to 25 and 28 to 30 us). The transistors'
package figures come from the package bench's own run beside it.

Made by ``make model-records`` at commit 9c0c065 on 2026-12-25.

Package
-------

===================  ===========  =======  ========  ==================
corner               circuit      least K  at (MHz)  largest abs(Delta)
===================  ===========  =======  ========  ==================
tt_027C_1v80         transistors  2.255    3000      0.9686
tt_027C_1v80         model        1.494    3000      0.9863
ff_n40C_1v98_rchigh  transistors  1.651    3000      0.9755
ff_n40C_1v98_rchigh  model        2.034    3000      0.9878
===================  ===========  =======  ========  ==================

The model is characterised from 235 to 400 MHz, so its K far outside that band is not the transistors'. It
stays above 1 with the bond wires in place, so a system simulation with the model and a package is stable
where the macro is.

Start-up
--------

===================  ===========  ===========  =================  ==================
corner               circuit      supply (mW)  settle change (%)  start-up error (%)
===================  ===========  ===========  =================  ==================
tt_027C_1v80         transistors  5.8418       0.0005             0.0053
tt_027C_1v80         model        5.8480       0.0000             0.0000
ff_n40C_1v98_rchigh  transistors  7.1521       0.0103             0.0710
ff_n40C_1v98_rchigh  model        7.1543       0.0000             0.0007
===================  ===========  ===========  =================  ==================
