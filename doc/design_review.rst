Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan. They worked concrete cases through it by hand and
reported the faults that they could show. A second reading of the plan added
cases A1 and A2. The first cut was then reviewed in the same way, on its cells,
board, benches and sign-off configuration (G1 to G7), and so was the plan for
the drawn core and the model (H1 to H4). The drawn core, the model and the
datasheet were then reviewed and run (K1 to K9), and so were the plan for the
modes and the whole macro (L1 to L8), the macro's ground (N1 to N4) and the
revised plan (P1 to P5). The table below gives each failing case, how serious
it was, what changed, and the bench or test that covers it. A case marked open
names the cover that the work still to come must provide.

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
     - The drawn cells have their own configuration of kind analog,
       signoff/syltune_core.toml.
     - DRC and LVS in signoff/syltune_core.toml, and its planted layout fault
       tests/faults/dbank_strap_open.patch.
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
     - Every trimmed row and ``stability`` at every locked corner.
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
   * - K1
     - The model had no drain-side or mixed distortion terms. At code 5 and
       -40 dBm a tone its IM3 lay 78 to 91 dB under the tones, against 66 dB
       on the transistors.
     - serious
     - The model's drain current is a function of both the gate and the drain
       voltage, with its mixed terms fitted from a two-dimensional DC sweep.
     - Done. The model_iip3 row holds the model's IIP3 within 1.5 dB of the
       transistors' at typical, from the iip3 bench's own two tones, and
       doc/records/linearity.rst gives both side by side at codes 0, 5 and
       15 (``make records-linearity``).
   * - K2
     - The model biased itself with no reference and no supply. Without the
       reference it drew 2.08 mA against the transistors' 0.085 mA, and at
       zero supply it still drew 0.22 mA.
     - serious
     - The mirror input becomes a diode law and the hold resistors become
       conductances to their supply.
     - Done. The model_supply row holds the model's supply current within 10%
       of the transistors' over a supply sweep from 0 to 1.98 V at every
       corner, the model_supply bench prints both with the reference
       cancelled, and doc/records/model_checks.rst records the power bench's
       start-up on the model (``make model-records``).
   * - K3
     - No largest safe input was stated. At ff_n40C_1v98_rchigh an off
       drain-bank switch held 1.98 V with no signal, 2.19 V at -40 dBm and
       2.65 V at -30 dBm, while a reader's burst reaches -30 to 0 dBm.
     - serious
     - The datasheet states the largest input at which every device keeps the
       rating. The receive-enable mode, with a lower hold voltage, then
       carries the burst.
     - The datasheet states the largest safe input per corner and code from
       the device-voltage record (``make devices``, a ladder from -60 dBm at
       1.80 and 1.98 V, with the bulk terminals), and the receive-enable rows
       hold the rating at -30 dBm in receive and at 0 dBm in blank (L1).
   * - K4
     - The worst input match sat at ss_085C_1v62_rchigh, which no corner or
       crossing ran. There the trim bench gave S11 of -10.42 dB at 285 MHz
       and NF 1.42 dB on the extraction.
     - serious
     - ss_085C_1v62_rchigh is the fifth locked corner, and Ls was raised to
       4.7 nH (S11 -13.6 dB worst there). ``make crossings`` runs the 12
       extremes of the ranges (ss and ff, -40 and 85 C, 1.62 and 1.98 V,
       passives low and high) that no locked corner holds.
     - Every locked and project row at ss_085C_1v62_rchigh, and
       doc/crossings.rst. At the four fast, passives-low crossings the trim
       refuses (code 0 1.01 MHz off the line), listed in signoff/pending.
   * - K5
     - Magic adds a metal4 to metal3 term across each MIM's plate (1.61 pF
       from GATE to RFIN beside CB's 36 pF) that silicon will not have.
       Without it code 15 peaked at 282.67 MHz at ss_085C_1v62_rclow.
     - serious
     - A pending row whose reason starts with 'tool:', the sweep on a netlist
       without the through-plate term as the project's own check, and a
       retune so that the reach rows hold on both.
     - ``reach_code0``, ``reach_code15`` and ``inband_step`` at every locked
       corner on the sign-off's extraction, and ``make mim-check`` on the
       netlist without the term (doc/records/mim_area.rst), after a retune of
       both banks' units and fixed MIMs. The over-count stands in
       signoff/pending as ``mim_overcount`` with a 'tool:' reason.
   * - K6
     - Wiring resistance halves the banks' Q. Source tracks fed from one end
       add about 27 ohm to a unit of about 56 ohm, and Magic's RC extraction
       gave ``gsbank_q`` 25.1 and ``dbank_q`` 21.7 at ss_085C_1v62_rclow.
     - serious
     - Source tracks strapped on metal2 and metal3 and fed from both ends, a
       10 um source strap, a 10 um top-plate spine at the middle column, the
       fixed MIM at the ports, 30 um switches and a wider drain via2.
     - ``make bank-rc`` (doc/records/bank_rc.rst): 49.53 and 41.56 at
       ss_085C_1v62_rclow after three attempts (doc/failures.rst), listed in
       signoff/pending as ``gsbank_q_rc`` and ``dbank_q_rc``. Each unit's
       wiring resistance is in the bank schematics' comments.
   * - K7
     - D1 and OUT carry 3 mA on 2.2 um of metal2, 1.36 mA/um against about
       0.65 mA/um from the open-PDK estimate.
     - minor
     - Via-stitched metal3 over the D1 and OUT straps.
     - layout/syltune.tcl, DRC and LVS of syltune_core, and the current
       density (1.04 mA/um on metal3, 0.39 mA/um on metal2) in
       doc/datasheet.rst.
   * - K8
     - Stability was judged on K alone. At ff_n40C_1v98_rchigh K is 9.23
       while \|Delta\| reaches 0.973 at 2.98 GHz, and the grid ran from
       10.57 MHz to 2.978 GHz.
     - minor
     - Project row ``stability_delta`` holds the largest \|Delta\| under 1
       from exactly 10 MHz to 3 GHz over all 16 codes. A tested helper in
       python/syltune/measure.py picks the worst code.
     - Rows ``stability`` and ``stability_delta``, and tests/test_measure.py.
   * - K9
     - The README's 34-row results table and most of its sections were typed
       again by hand in the datasheet, so every sign-off means editing two
       tables.
     - minor
     - The results tables are generated from the sign-off's report.
     - ``make results`` (scripts/results.py, tests/test_results.py) writes the
       README's and the datasheet's results tables from the sign-off's
       reports, and the long README sections moved to the datasheet.
   * - L1
     - A bound equal to the supply fails every design. OUT swings about VDD
       (2.69 V peak at -30 dBm at ff_n40C_1v98_rchigh), and an on switch's
       gate already holds 1.98 V with no signal.
     - serious
     - One rating from the SkyWater SKY130 PDK documentation (Device details,
       1.8V NMOS FET) and the supply: MOS pairs at most 2.0 V peak, junctions
       forward-biased by at most 0.3 V.
     - ``receive_rating``, ``receive_forward``, ``blank_rating`` and
       ``blank_forward`` at every locked corner (benches devices_receive and
       devices_blank), and the planted fault tests/faults/dbank_hold_vdd.patch,
       caught by ``receive_rating``. The rating and what it leaves out are in
       the datasheet.
   * - L2
     - Pulling VCAS low in blank also turns off the replica cascode M4. In a
       trial GATE moved from 0.78 to 1.44 V in 2 us of blank, and the current
       was still 23% high 7 us after release.
     - serious
     - M2's gate gets its own net, switched from VCAS in syltune_blank, and
       M4 keeps VCAS.
     - M2's gate on VCAS2, fed from VCAS through a pfet pass in syltune_blank.
       ``recovery`` at every locked corner and ``blank_power`` at typical
       (recovery bench), and the planted fault
       tests/faults/m2_gate_on_vcas.patch, caught by ``blank_power``.
   * - L3
     - A 5 pF blank unit leaves 1.16 V from gate to source at +10 dBm and
       285 MHz. Its 90 fF to ground on GATE takes S11 at 285 MHz at
       ss_085C_1v62_rchigh from -10.4 to about -9.8 dB.
     - serious
     - The blank target is 0 dBm, with a unit of about 8 pF sized at 285 MHz
       and its ground capacitance placed on SRC's side.
     - ``blank_rating`` and ``s11_285``. Across GATE and SRC the burst's loop
       current through Ls took M2 over the rating in blank (2.021 V), so the
       unit returns to VSS and is 14 pF (doc/failures.rst); its 0.25 pF off
       capacitance at the gate is given back by the gate-source bank's fixed
       MIM.
   * - L4
     - The draft top layout placed four cells and routed RXEN to both banks,
       and a CODE2/CODE3 swap on the top cell's schematic line alone stops
       acting once the top is drawn.
     - serious
     - Five leaves with RXEN to syltune_blank only, and the swap planted in
       the top cell and the layout script together.
     - LVS of the whole macro in signoff/syltune_lna.toml, and the faults
       check: dbank_bits_swapped swaps CODE2 and CODE3 on the XDBANK line of
       the top netlist and on the drain bank's code straps in the layout
       script, is built by ``make layout`` and fails ``monotonic``.
   * - L5
     - The model's cascode-gate terms are linear about VCAS = 1.185 V, so
       VCAS at 0 pushes -2.96 mA into OUT with no supply, and blank would
       recover at once.
     - serious
     - M2's gate voltage becomes a large-signal input of the drain current,
       and VCAS is fed from VDD.
     - M2's own gate VCAS2 drives the model's drain current and VCAS is a
       divider from VDD, covered as K2, and ``model_recovery`` at typical.
   * - L6
     - The CPU estimate of 2 to 6 minutes was about five times low. The
       models configuration took 608 s, 480 s of it in the iip3 bench, and
       the planned transients would take CI to 26 to 28 minutes.
     - minor
     - A shorter two-tone, device transients of about 100 ns from the
       operating point, and each fault aimed at a short bench.
     - The iip3 bench's two-tone runs about two minutes, the mirror fault has
       its own short bench, the device benches run 0.1 us a tone from the
       operating point, and the README gives CI's time and its longest bench.
   * - L7
     - A mid-supply hold adds 17.5 fF to the drain bank at code 0, about
       1 MHz against code 0's 0.8 MHz margin at ss_n40C_1v62_rchigh.
     - minor
     - About 18 fF is trimmed from the drain bank's fixed MIM, and code 15
       and the in-band step are checked again.
     - ``reach_code0``, ``reach_code15`` and ``inband_step``, and make
       mim-check. The lower hold narrowed the codes' range by about 1.8 MHz,
       so VHOLD sits at 0.66 of VDD, both banks' units grew and both fixed
       MIMs were trimmed (doc/failures.rst).
   * - L8
     - At the -20.7 dBm 1 dB point OUT swings about 1.6 V, three times the
       drain swing that the model is fitted over.
     - minor
     - The fit covers the 1 dB point's swing, or compression is taken from the
       transistors and the record says so.
     - Done. doc/records/linearity.rst gives the 1 dB point of the model and
       of the transistors side by side, and the datasheet takes compression
       from the transistors.
   * - N1
     - With 1 nH on a VSS shared by the core and the drain bank, K fell to
       -0.23 at 2.2 GHz at ff_n40C_1v98_rchigh. With the drain bank on its own
       ground, also behind 1 nH, K stayed at 1.82 or above.
     - serious
     - The drain bank sits in a deep n-well and returns to its own ground pin,
       VSSD.
     - ``package_k`` and ``package_delta`` at every locked corner (package
       bench, 1 nH and 0.1 ohm on VDD, VSS and VSSD), and the planted fault
       tests/faults/dbank_ground_slip.patch, caught by ``package_k``. The
       bonding is in the datasheet's pin table.
   * - N2
     - The match leans on an exact reference. At 85 uA instead of 100 uA, S11
       at ss_085C_1v62_rchigh was -10.02 dB at 345 MHz, while a reader's
       reference spreads 10 to 20%.
     - minor
     - A retune for S11 margin, described in doc/failures.rst, and records
       with the reference at 90% and 110% at ss_085C_1v62_rchigh,
       ff_n40C_1v98_rchigh and ss_085C_1v62_rclow on the trim, sweep and
       stability benches. Every row held (S11 -13.07 dB worst at 90%).
     - doc/crossings.rst (tolerance records), and the reference tolerance
       stated in doc/datasheet.rst.
   * - N3
     - The trim refuses most parts once the tester's gain is noisy. With
       0.05 dB RMS it refused 516 of 600 picks at typical, because a parabola
       through three samples moves the peak by megahertz.
     - serious
     - A peak fit over the peak region with the tank's own shape, and a line
       check whose tolerance follows from the stated 0.05 dB.
     - The tank fit over each code's top 3 dB in python/syltune/trim.py, with
       the line check at 1 MHz plus three standard deviations at 0.05 dB.
       ``trim_refused`` (none refused at any locked corner),
       doc/records/trim_noise.rst (``make records-noise``) and
       tests/test_trim_noise.py.
   * - N4
     - One code follows the drain tank, so a board inductor off by 5% detunes
       the input. At ss_085C_1v62_rchigh, Ld at -5% gave S11 of -9.23 dB at
       285 MHz and Lg at +5% -10.07 dB.
     - serious
     - The same retune for S11 margin, and records with Lg and Ld each at
       plus and minus 1%, 2% and 5% at the corners of N2. Every row held at
       1%, every specification row at 2%, and S11 reached -10.61 dB with one
       part 5% off, before the retune for the banks' wiring. At bb39d00 every
       1% case held (in-band step 9.65 MHz at worst).
     - doc/crossings.rst (tolerance records), and the inductor tolerances
       stated in doc/datasheet.rst.
   * - P1
     - N1's split was measured with the drain bank's whole ground on VSSD,
       while the plan moved only the switch sources. At code 0 the bank's
       545 fF would still return through VSS.
     - serious
     - The drain bank's p-well, taps, switch sources and fixed MIM are all on
       VSSD inside a deep n-well.
     - As N1, on the split as drawn: deep n-well stripes under the switch
       columns, p-wells, taps, switch sources, fixed MIM and VDD decoupling on
       VSSD, and the schematic's comment on how LVS sees the two grounds.
   * - P2
     - A single seeded noise draw would decide the trimmed rows. A 3-sigma
       line check over four codes refuses about 1% of good sweeps, so about
       one CI run in five would fail on noise alone.
     - serious
     - The tester's sweep is simulated once and 200 seeded draws are applied
       to it, with the line check's tolerance set from the stated 0.05 dB.
     - The trim bench judges every trimmed row at its worst pick over 200
       draws, with the trimmed rows and ``trim_refused`` at every locked
       corner and the mismatch rows on 20 samples. The straight line first
       left a near tie at 345 MHz at ff_n40C_1v98_rchigh (``peak_345``
       8.098 MHz at 2 draws), which interpolation between the measured codes
       removed (doc/failures.rst).
   * - P3
     - Lg high and Ld low both pull the input tank below the drain tank, so
       their detunings add, to about -8.4 dB at 285 MHz at
       ss_085C_1v62_rchigh by a reactance-only fit.
     - serious
     - Records of Lg high with Ld low and the reverse, with the reference at
       both ends. The stated tolerance, 1%, is the one whose worst pair kept
       every row. The 5% pair gave S11 of -9.29 dB.
     - doc/crossings.rst (tolerance records), and the tolerances stated in
       doc/datasheet.rst.
   * - P4
     - The extraction in signoff is flat and a listed parent hides its children,
       while the model bench characterises each leaf at its own pins, so one
       whole-macro extraction cannot serve both.
     - serious
     - The leaves keep their layouts in the models configuration, and a
       committed generator writes the top cell's route capacitance from its
       extraction.
     - signoff/syltune_lna.toml: DRC, LVS, extraction and the LEF of the
       whole macro, and the rows ``macro_gain`` and ``macro_match`` (the gain
       at 315 MHz on the flat extraction against the leaves under the routed
       top netlist, within 0.3 dB). scripts/routes.py writes
       spice/syltune_lna_routed.spice from the two extractions, and CI checks
       it against the layout as drawn (``make routes-check``).
   * - P5
     - The model bench's two-tone (480 s), the recovery run and the mirror
       fault rerunning the whole model bench at every corner would put 11 to
       14 minutes twice on CI's critical path.
     - serious
     - A two-tone of about two minutes, and the mirror fault aimed at a short
       bench of the bias and the model's supply current alone.
     - Done. The mirror fault fails model_power on the model_supply bench
       (the bias's characterisation and the model's supply alone), the model
       bench runs once on CI's critical path, and the README gives CI's time
       and its longest bench.
   * - Q1
     - Trim step 1 left OUT's load and the inductors open; a probe or 50 ohm
       port moves the drain tank's peak, so picks miss or are refused.
     - serious
     - It now requires the reader's network alone on OUT.
     - doc/datasheet.rst
