Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan. They worked concrete cases through it by hand and
reported the faults that they could show. A second reading of the plan added
cases A1 and A2. The first cut was then reviewed in the same way, on its cells,
board, benches and sign-off configuration (G1 to G7), and so was the plan for
the drawn core and the model (H1 to H4). The table below gives each failing case, how serious it was,
what changed, and the bench or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Nothing set the drain tank's loaded Q. At code 7 and 315 MHz the tank's
       own losses left a Q near 30 and a gain of 45 to 52 dB.
     - serious
     - RL, a res_high_po load from OUT to VDD in syltune_core, sets the loaded
       Q near 3 and the gain near 30 dB.
     - sweep bench prints ``drain_q_code*`` and ``peak_gain_code*`` at every
       corner; trim rows ``gain_*``.
   * - R2
     - A configuration of kind models runs no DRC or LVS, so the layout fault
       would have nothing to trip.
     - serious
     - The drawn core gets its own configuration of kind analog,
       signoff/syltune_core.toml, when the layout script lands.
     - Not built yet: the layout, its configuration and the layout fault are
       listed in signoff/pending.
   * - R3
     - Tuning targets were set as tank resonances, while the rows judge the
       gain peak, which sits 1 to 3% lower.
     - serious
     - Every tuning target is a gain-peak frequency.
     - sweep bench prints ``peak_code*_mhz`` beside
       ``input_resonance_code*_mhz`` and ``tank_offset_max_pct``.
   * - R4
     - A gate-source bank bit short of one unit left the gain peak monotonic,
       because the drain tank still stepped, so the fault could not be caught.
     - serious
     - Project row ``input_step``: the input resonance must fall by at least
       half of its nominal step at every code step.
     - Rows ``input_step`` and ``input_step_mismatch``; fault
       tests/faults/gsbank_msb_short.patch.
   * - R5
     - The trim procedure accepted a misread peak and swapped codes, and
       picked codes up to 35 MHz off.
     - serious
     - The procedure sorts by code, needs three codes including 0 and 15,
       refuses peaks that do not fall, lie more than 1 MHz off the fitted
       line or sit at the window's edge, and targets out of reach.
     - tests/test_trim.py, each case in both code orders.
   * - R6
     - S11 at 345 MHz had no margin at the fast corner.
     - serious
     - Ls gives about 45 ohm at typical; CB is over ten times the gate's
       capacitance at code 15; the input bank is sized on the loop
       capacitance including CB.
     - trim row ``s11_345`` at ff_n40C_1v98_rchigh.
   * - R7
     - The locked corners missed the least and the most gain, which the poly
       load's spread sets.
     - serious
     - The corners pair each process extreme with the passives that make it
       worst.
     - Every trimmed row and ``stability`` at the four locked corners.
   * - R8
     - The noise budget was taken at 290 K, while its worst point is at 85 C.
     - serious
     - Budget lines at 358 K; bank switches sized for branch Q 50 at
       ss_085C_1v62_rclow; hold resistors above 150 kohm.
     - trim bench prints ``noise_285_code15_*`` and ``noise_345_code0_*``
       (F-1 by device group) at every corner.
   * - R9
     - The typical tuning targets forced the step up to 10 MHz at the slow
       corner, leaving no window.
     - serious
     - The bank is sized from the every-corner reach (349 and 281 MHz) and a
       9.7 MHz step.
     - Project rows ``reach_code0``, ``reach_code15`` and ``inband_step`` at
       every corner.
   * - R10
     - A simple mirror with M1 at 1 V and M3 at 0.6 V copies 20 to 40% high.
     - serious
     - A replica cascode M4 under VCAS holds the mirror's drain where M1's
       drain sits; VCAS's own current is counted.
     - power bench prints ``mirror_ratio`` and ``supply_mw``.
   * - R11
     - A 50 ohm port on OUT at 0 V DC draws 34 mA through Ld.
     - minor
     - Port 2 is held at VDD.
     - stability bench.
   * - R12
     - A ramped-supply bench that reads too early passes low.
     - minor
     - The power bench reads after the gate has settled and prints the current
       at three times.
     - power bench (see A2).
   * - R13
     - nfet_01v8 is modelled without gate resistance, so the simulated NF
       leaves out M1's (about 0.02 of F).
     - minor
     - The budget keeps it as margin.
     - Stated beside the noise figures in README.md.
   * - R14
     - The mismatch row runs at typical only and without R4's row could not
       see the gate-source bank.
     - minor
     - ``input_step_mismatch`` runs the input-resonance row over the same
       20 samples.
     - Row ``input_step_mismatch``.
   * - R15
     - A real SAW ring-down record would take tens of minutes.
     - minor
     - The motional branch starts from an initial condition and about 1 us is
       recorded.
     - ringdown bench.
   * - A1
     - The trimmed benches swept and picked at each corner's own temperature
       and supply, so a part's drift after fusing was trimmed away before the
       rows were judged.
     - serious
     - The tester's sweep runs at 27 C and 1.80 V with the corner's process
       and passives; the picked code is then judged at the corner's own
       temperature and supply, so the drift is inside ``peak_*``.
     - trim bench (python/syltune/tester.py), rows ``peak_285``, ``peak_315``
       and ``peak_345``.
   * - A2
     - The power bench waited five time constants of the feed resistor into
       the gate's capacitance alone, but the feed resistor also charges CB.
     - serious
     - The wait counts CB: readings start more than ten time constants of the
       feed resistor into CB plus the gate after the ramp, and the last two
       must agree within 1%.
     - power bench; project row ``power_settled``.
   * - G1
     - No simulated noise figure holds M1's gate resistance: the kit's
       nfet_01v8 has none, and the extraction is capacitance only.
     - minor
     - M1's gates are contacted at both ends in the layout, and the README
       gives the drawn gate resistance and its share of F-1.
     - layout/syltune.tcl; README, noise paragraph.
   * - G2
     - The board's ideal 100 uA reference drove IREF to about 55 V at zero
       supply, so the power bench started with uic and never showed start-up.
     - serious
     - The reference fades below about 0.2 V of headroom, and the power bench
       starts from a supply ramp without uic at every corner.
     - project row ``power_startup``.
   * - G3
     - The trim procedure never met a mismatched bank, whose MSB units can
       move codes 7 and 8 off the fitted line where no tester point looks.
     - minor
     - Project rows on the trim's peak error over the 20-sample mismatch run.
     - rows ``peak_285_mismatch``, ``peak_315_mismatch`` and
       ``peak_345_mismatch``.
   * - G4
     - The locked corners do not hold the worst S11 and the lowest code 15,
       which fall at crossings of process, temperature, supply and passives.
     - minor
     - The crossings are run once outside CI and recorded.
     - ``make crossings``; doc/crossings.rst.
   * - G5
     - CB was 8 MIM units of 48 um, which the kit's generator cannot draw, so
       LVS would compare unlike devices.
     - serious
     - CB is 20 units of 30 um, in the schematic and the layout.
     - lvs in signoff/syltune_core.toml.
   * - G6
     - Code 15's reach and the in-band step had almost no margin before the
       layout's capacitance.
     - serious
     - Retuned on the extraction.
     - rows ``reach_code0``, ``reach_code15`` and ``inband_step`` on the
       extracted cells.
   * - G7
     - An off drain-bank switch sees VDD plus the output swing from drain to
       gate.
     - minor
     - The datasheet gives the largest device voltage against input level from
       a transient at ff and 1.98 V that prints each switch's, M1's and M2's
       largest voltages.
     - benches/device_voltages.py (``make devices``) and
       doc/records/device_voltages.txt. The kit here states no rating for
       nfet_01v8, and held to 1.98 V no input level qualifies, so the
       datasheet gives the table and no absolute maximum input level.
   * - H1
     - Once the banks are drawn, a bank fault patched into a schematic alone
       no longer reaches the simulated netlist.
     - serious
     - The MSB slip is planted in the gate-source bank's schematic and the
       layout script together; the drain bank's swap moves to the top cell's
       XDBANK line, which is never drawn.
     - the faults check (``input_step`` and ``monotonic``).
   * - H2
     - CI ran one configuration, so DRC, LVS and the layout fault could never
       gate a landing.
     - serious
     - ``make signoff`` runs every configuration in signoff/ after
       ``make layout``.
     - .ci/run's output, which lists both configurations.
   * - H3
     - The model follows its characterisation, so a bias slip cannot fail the
       model row.
     - serious
     - The model carries the characterised supply current, and a project row
       holds its supply power to 8 mW at typical.
     - The model_power row and the fault tests/faults/bias_mirror_one_finger.patch,
       which raised the model's supply power to 10.87 mW while its peak gain
       stayed within 0.07 dB of the transistors, in a run of
       ``signoff run signoff/syltune.toml --only faults`` on 2026-12-24, and
       which the release run at commit 1b866e9 caught again.
   * - H4
     - Extracted devices are renumbered, so the noise groups by device name
       would put every share under "other".
     - serious
     - The trim bench groups the noise by block instance and fails when a
       block that must make noise reads zero; ``make noise-devices`` gives
       the schematic's device groups.
     - trim bench on the extracted cells.
