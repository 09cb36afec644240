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
(``Q = f0/2 |dphase/df|``), which needs only the window around the resonance.

Input-step row too close to the natural spread
----------------------------------------------

The first input-resonance row compared each step with half the mean step.
Steps shrink with frequency cubed along the band, so the natural smallest
step (code 14 to 15) was already 0.60 of the mean, near the 0.5 bar. The
nominal step is now taken from a straight line of 1/f^2 in code at that code,
and the healthy design reads 0.93 while the gate-source fault reads 0.15.

Tuning range fell on the first extraction
-----------------------------------------

With the core and both banks simulated from their extraction, code 0 peaked at
332.5 MHz at ss_n40C_1v62_rchigh (349 MHz at least) and the input resonance of
code 0 fell by 11%. The bank's inner nodes carry 4 to 9 times the estimated
wiring (bottom plate, the switch's own straps and the tracks to the trunks),
which raises every off unit's residual, and Magic counts the metal4 over each
MIM's metal3 as about 5% more capacitance. CB's bottom plate, then on RFIN,
added about 0.3 pF there. Both fixed MIMs were made smaller to pull the range
back up.

Trim refused at the slow corner's tester point
----------------------------------------------

At ss_085C_1v62_rclow the tester sweep (27 C, 1.80 V, slow devices, passives
low) gave a code 0 peak 1.06 to 1.11 MHz off the picker's straight line of
1/f^2 in code, and the trim procedure refused the part, so every trimmed row
went unmeasured there. The peaks at codes 0, 5, 10 and 15 lay on a concave
curve, and a 1000 pF ideal capacitor across CB did not change it, so CB's
series capacitance was not the cause. The curve came from the input tank,
whose S11 minimum runs 1.45 MHz off a straight line at typical against
0.76 MHz for the drain tank, because the input resistance falls as the code
rises. Three fixes were tried. Moving CB's bottom plate from RFIN to GATE
removed the 0.3 pF shunt before CB but left the curve at 0.99 MHz at
typical. A shorter or longer Ls (2.7 and 3.9 nH) moved it by less than
0.02 MHz. Tuning the input tank about 2% below the drain tank, so that the
drain tank sets more of the peak, brought the worst to 0.94 MHz, with the
units 1% larger to keep the reach.

Input match thin at the slow corner with capacitance high
---------------------------------------------------------

At ss_085C_1v62_rchigh the trim bench on the extraction gave S11 of -10.42 dB
at 285 MHz and -10.82 dB at 345 MHz, against the -11 dB that leaves 1 dB of
margin. The input impedance at the target showed two causes. The real part was
32 to 39 ohm, because gm is low there. The input tank sat about 4% under the
drain tank that the code follows, which left 15 to 24 ohm of inductive
reactance. The MIM makes up most of the input loop's capacitance but only a
third of the drain tank's (the 2 pF load is off chip), so the capacitance
corner moves the input tank about 4% against the drain tank between passives
low and high. Ls was raised from 3.3 nH to 4.7 nH, two E12 steps, which lifts
the real part by about a third, toward the best value for that reactance
(sqrt(50^2 + X^2), about 54 ohm). 3.9 nH was tried first and left S11 at
-11.95 dB worst. With 4.7 nH the worst locked corner reads -13.6 dB, the gain
falls about 1.2 dB and the noise figure rises by 0.02 to 0.03 dB.

Centring the input tank on the drain tank would remove most of the reactance,
but the trim's straight line of 1/f^2 in code then bends by more than the
procedure's 1 MHz line check (see "Trim refused at the slow corner's tester
point"). The offset stays, and the board tolerance that it allows is given in
the datasheet.

Trim refused at the fast, passives-low tester point
---------------------------------------------------

With Ls at 4.7 nH, make crossings found the tester sweep at fast process with
passives low (27 C, 1.80 V) putting code 0's peak 1.01 MHz off the trim's
straight line of 1/f^2 in code, and the procedure refused the part at the four
crossings that use that tester point. With 3.9 nH the same point read 0.999
MHz, so it sits at the 1 MHz line check whatever Ls is chosen. The bend comes
from the two tanks, as at the slow corner, and is largest where the
capacitance corner brings the input tank closest to the drain tank. It is not
mended yet, and stands in signoff/pending with its figure.

CB's flipped plates left one column open
----------------------------------------

When CB's plates were swapped, the gate bar stopped short of the last
column's bottom-plate strip, and LVS found one MIM with a floating bottom
plate. The bar now runs the full width of the array.

Gates contacted at one end only
-------------------------------

At l = 0.15 um the kit's nfet generator contacts alternate fingers at
alternate ends, whatever topc and botc say, which gives M1 about 12 ohm of
gate resistance. A poly bar at each end of M1 and M2 joins every finger to
both contact rows, which brings M1 to about 5 ohm.

Layout script steps that the tools refused
------------------------------------------

Magic would not place a generated cell exactly on top of an identical one, so
each device is generated far off and moved into place. Magic dropped the
resistor implant (rpm) when it wrote the same resistor cell a second time, and
KLayout then reported rpm.1a on the second bank, so the first bank's cells are
deleted before the second is drawn. A via4 on a MIM's top plate broke Magic's
MIM contact rule, so the via4s sit beside the plate on a metal4 tab. Via1 on
the nfet's 0.23 um gate pads broke via.5a, so 0.32 um metal1 pads were added.

Two-tone record not settled after 2 us
--------------------------------------

With the code pins coming up with the supply, the IIP3 bench first started
its record 2 us in. The fundamental still moved 0.26% per us, against 0.2%
allowed, because the tones' own start had not died away. The record was moved
to 4 us, which cost 480 s of CPU a run. A later fit of windows over that run
showed the start over within 0.25 us and the fundamental creeping about 0.02%
over several microseconds after it. A record from 1 us with the check window
from 0 to 1 us still failed (1.01% per us), because that window held the
start. The record now runs from 1.5 to 2.5 us, the check window clears the
start (0.007 to 0.010% per us at tt_027C_1v80), the two levels run as two
decks at once, and the bench takes about 85 s. On the same design the
shortened bench gave an IIP3 0.04 dB above the 4 us one.

Model input resistance 11% high
-------------------------------

The first model bench characterised the gate-source bank as a one-port from
GATE to SRC with SRC grounded. SRC swings with about a fifth of the input
through Ls, and the bank holds about 0.47 pF and 0.12 mS from SRC to VSS
(switch junctions and the fixed MIM's bottom plate), which the one-port had
folded into the GATE-to-SRC branch. The model's input resistance came out
39 ohm against 35 ohm on the transistors at code 7. The bench now takes the
gate-source bank as a two-port, with GATE-to-SRC, GATE-to-VSS and SRC-to-VSS
branches, and the peak gain error fell from 0.28 dB to 0.13 dB at
tt_027C_1v80.

Model peaks 1.9 MHz high with VCAS held ideal
---------------------------------------------

With VCAS at AC ground in the core's characterisation, every model peak sat
0.3 to 1.9 MHz above the transistors'. In the amplifier VCAS is held only by
the bias block and the 3.6 pF decoupling, about 140 ohm at 315 MHz, so M2's
gate moves with OUT through Cgd. VCAS is now a fifth port of the core, and the
bias block's admittance at VCAS holds it in the model. The largest peak
frequency difference fell to 0.89 MHz at tt_027C_1v80.

OpenVAF dropped one capacitance
-------------------------------

Once the core became a five-port, the drain bank's code-0 capacitance
(written as `I(OUT, VSS) <+ d_g0 * vo + ddt(d_c0 * vo);`) no longer acted:
doubling d_c0 left every admittance unchanged, OUT lost 0.52 pF, and the
peaks moved 14 MHz. The same statement with the two terms reordered, or split
in two, worked. Every contribution in the model now gives its conductive and
its reactive part as separate statements, and tests/test_model.py compares the
compiled model's admittance at its pins with the equations, term by term, at
a code whose bits differ.

A bench run by hand read the kit differently
--------------------------------------------

A deck copied out of a run folder and run by hand gave a mirror voltage 12 mV
lower (0.7765 V against 0.7889 V) and 15% less drain current, because ngspice
started without the run's .spiceinit and so without `set ngbehavior=hsa`.
Decks run by hand must point SPICE_USERINIT_DIR at the run's spice/ folder.

Model IIP3 not resolved
-----------------------

The linearity record on the model (doc/records/linearity.rst) found IM3
products 78 to 91 dB under the tones at -40 dBm a tone, against 66 dB on the
transistors (IIP3 -6.9 dBm at code 5). The model's only nonlinearity is the
drain current fitted to DC sweeps of the gate and drain, and what makes the
rest of the transistors' third-order distortion was not found. No fix: the
model is not used for linearity, and the record and the README say so.

Package stability lost on one ground
------------------------------------

With 1 nH and 0.1 ohm of bond wire on the macro's one VSS, the package bench
gave K of -0.23 at 2.2 GHz at ff_n40C_1v98_rchigh, because the drain tank's
current returned through the same wire as M1's source. The drain bank was
moved onto a ground pin of its own, VSSD, first inside one deep n-well under
the whole cell. K then read -0.46: the well's junction capacitance from VDD
to the substrate coupled OUT into VSS through the VDD wire. The deep n-well
was cut into one stripe under each switch column, which leaves about 0.6 pF,
and 11 pF of MIM decoupling from VDD to VSSD returns the tank current that
reaches VDD through RL on VSSD. The package row now holds at every corner.

Wider bank switches took code 0's reach
---------------------------------------

To lift the banks' Q on the RC extraction, the switches were first doubled
to 40 um (8 fingers). Their off capacitance raised code 0's capacitance by
about 150 fF in the gate-source bank, and code 0 peaked at 342.84 MHz at
ss_n40C_1v62_rchigh (349 MHz at least). The switches went back to 30 um
(6 fingers), and once the wiring was redrawn (below), the unit MIMs grew
from 7.7 to 8.0 um and from 8.7 to 8.9 um, and the fixed MIMs shrank from
22.5 to 22.0 um and from 9.5 to 7.5 um.

In-band step over 9.7 MHz after the retune
------------------------------------------

With units of 8.0 and 9.1 um the sweep met both reach rows, but the in-band
step was 10.15 MHz at ff_n40C_1v98_rchigh. Bit 0 was also light, because
the inner-node track beside the source track was bit 0's, the longest track
for the one unit that it serves. The tracks were reordered so that bit 3's
runs beside the source, 0.8 um off, and the drain bank's unit went to
8.9 um. The step fell to 9.63 MHz, with code 15 at 280.63 MHz on the
area-only netlist at ss_085C_1v62_rclow.

Layout script wrote into a missing folder
-----------------------------------------

The metal3 stitch over the OUT strap was first held in a variable named out,
which the script also uses for its output folder, so gds write failed after
the core was drawn. The strap variable is now ostrap.

Planted fault no longer applied
-------------------------------

When VSSD was added to the top cell, tests/faults/dbank_bits_swapped.patch
still held the old XDBANK line, so it no longer applied to the project. It was
rewritten against the new line, and so were the two bank faults after the
banks were redrawn.

Bank Q short of 50 on the RC extraction
---------------------------------------

Magic's RC extraction (make bank-rc) gave gsbank_q 25.40 and dbank_q 21.76 at
ss_085C_1v62_rclow on the first drawn banks (52e3688), because each unit's
source ran on a 1.2 um metal2 track fed from one end. Three attempts followed,
each recorded at ss_085C_1v62_rclow:

1. Source tracks doubled on metal3 and fed from trunks at both ends, a 6 um
   top-plate spine at the middle column, and 40 um switches: 43.76 and 49.72.
   Most of what was left lay in the path shared by the whole bank, a 4 um
   strap under the array with the port at its middle and the fixed MIM at
   the far end of the left trunk, so its 1 pF current crossed the same
   wiring.
2. A 10 um source strap, the fixed MIM under it at the ports, a 10 um spine
   down to the MIM, and 30 um switches with the retune above: 49.11 and
   41.62 (49.11 and 41.22 with the drain bank's VSSD named at its strap).
3. A via2 three cuts wide from each switch drain to its MIM: 49.53 and 41.56.

Of the 2.64 ohm and 2.46 ohm now in series with the switched capacitance, the
source net holds 1.61 and 1.58 ohm, and most of each unit's source and inner
node resistance lies in Magic's resistors from the finger contacts to the one
point where it joins each device (85% of bit 0's source path on resistors of
2 ohm or more, against well under 1 ohm for any metal segment). A switch wide
enough to carry that margin takes code 0's reach, so the shortfall stands in
signoff/pending with these figures.

Planted strap fault stopped failing LVS
---------------------------------------

Once the via2 from each switch drain was widened, its outer cuts landed on the
MIM's bottom plate directly, so leaving out the metal3 strap at one unit no
longer opened anything, and the fault run found LVS still passing. The planted
fault now leaves out that unit's via2 as well, which opens the connection as a
missing strap did before.

Trimmed row missed at the worst noisy pick
------------------------------------------

Once the trim bench judged each trimmed row at its worst pick over 200 draws
of 0.05 dB tester noise, peak_345 read 8.098 MHz at ff_n40C_1v98_rchigh. At
that corner's tester point 345 MHz lies about 0.5 MHz below the predicted
midpoint of codes 0 and 1, so 2 draws pick code 0. At -40 C and 1.98 V code 0
peaks 2.3 MHz above its tester value, at 353.10 MHz. The noiseless pick,
code 1, is 1.53 MHz off. The near tie came from the straight line of 1/f^2,
which put code 0 at 350.10 MHz against the 350.77 MHz measured and code 1
about 0.3 MHz low. The procedure now predicts each code's peak by
interpolating 1/f^2 between the nearest measured codes, and keeps the line
only to check the sweep. The true midpoint then lies 1.0 MHz above 345 MHz,
no draw picks code 0, and peak_345 reads 1.53 MHz there.

Board tolerance lost with the retune
------------------------------------

The retune for the banks' wiring left the in-band step at 9.62 MHz and code
0's reach 1.95 MHz above its limit at the high-capacitance corners. make
crossings at de7368f then found the in-band step at 9.72 MHz at
ff_n40C_1v98_rchigh with Lg 1% low, Ld 1% high and the reference 10% high,
where the earlier design had held every row with 1% inductors, and code 0 at
348.38 MHz at the ff_085C_1v62_rchigh crossing. Both stand in
signoff/pending, and the datasheet states the tolerance that now holds. The
same record found the fast, passives-low crossings trimmed, since the line
check allows for the tanks' bend and the prediction follows the measured
codes. After the retune for the receive enable, the record at bb39d00
held every 1% case (in-band step 9.65 MHz at worst), and that item left
signoff/pending.

Model supply current off at low supply
--------------------------------------

Once the model biased itself from its reference and its supply, its supply
current over a DC sweep of the supply from 0 to 1.98 V at code 7 differed from
the transistors' by up to 10.05% of the current at 1.80 V at tt_027C_1v80 (at
0.86 V) and 17.4% at ff_n40C_1v98_rchigh, against the 10% of the model_supply
row. Below about 1 V the cascode gate sits under the gate, M1 leaves
saturation, and the stack's current then falls with the drain voltage, which a
law limited by the cascode gate alone does not follow. Three changes were run
at tt_027C_1v80: a drain-voltage pull on the cascode's limit fitted from a
drain sweep at a low cascode gate (16.97%), the same with the mirror's replica
drain at IREF (11.23%), and the pull weighted by how far the cascode limits
the current (16.70%). Each moved the bias loop's mirror and core apart more
than it mended the core. The fix kept the law limited by the cascode gate
alone and made the cascode gate's pull proportional (one plus a slope, kept
above zero) instead of exponential, which had run 13% over the transistors'
current at 1.9 V of cascode gate at ff_n40C_1v98_rchigh. The row then read
9.50% at tt_027C_1v80 and 7.55% at ff_n40C_1v98_rchigh.

Model start-up slowed by its high pass
--------------------------------------

The fitted conductances first acted through a high pass at 0.32 MHz. The
model's supply current then settled about 1.4 times slower than the
transistors' after a supply ramp (0.48% off its final value at 20 us against
0.02%), because the bank and core conductances at the gate, about twice the
feed resistor's, still loaded the gate's microsecond swing. With the pass at
3.2 MHz the model reads 0.026% against 0.022%. The bias loop's largest output
conductance, RL's, now acts at DC as well, because the pass's phase at
315 MHz had moved the peaks by 0.3 MHz.

Model bank branch lost its high pass
------------------------------------

tests/test_model.py found the model's admittance 5e-6 of its largest entry
off the equations at SRC, with a conductance between GATE and SRC alone. That
branch, written as one contribution between the two pins on the high-passed
voltages, came out of OpenVAF without the high pass at SRC. Every conductance
between two pins is now written as two contributions to VSS, and the test
agrees within 1e-9.

Model blanked itself at low supply
----------------------------------

Once the model carried RXEN, model_supply read 18.32% at tt_027C_1v80 on the
schematic (at 0.90 V), against 10%. The RXEN thresholds were fitted as fixed
voltages (0.88 V for the nfets, 0.93 V for the pass pfet), so with RXEN at a
supply below them the model blanked and cut its drain current, while the
transistors' inverter still received. The thresholds now scale with VDD from
the supply of the characterisation, and the row reads 7.96%.

Model IIP3 off with the hold voltage at mid-supply
--------------------------------------------------

With the banks' hold resistors on VHOLD, the model's IIP3 at code 7 read
-0.71 dBm against the transistors' -2.61 dBm at tt_027C_1v80 on the schematic,
1.90 dB apart against the 1.5 dB of model_iip3 (0.83 dB before the receive
enable). The off units' inner nodes now rest near 0.5 V instead of VDD, where
their junction capacitance bends more over the swing: with the drain bank's
hold resistors back on VDD the transistors gave -1.22 dBm. The model's banks
were linear. Each off unit now carries the change of its junction capacitance
as its inner node follows its pin, from a junction law fitted against VHOLD at
code 0, and the row reads 0.008 dB.

Model held VCAS at VSS
----------------------

The junction terms were first written as a capacitance times the derivative of
the pin voltage. OpenVAF then gave the model a fourth implicit equation, and in
ngspice's transient VCAS stayed within a few millivolts of VSS after a supply
ramp: the model drew 0.16 mW against 5.83 mW, and its gain peaks moved by
0.5 MHz. Either term alone, with three implicit equations, ran correctly, and
the cause inside OpenVAF or ngspice was not traced. The junction terms are now
charges inside the derivative, which leaves three implicit equations.

M2 over the rating in blank at the fast corner
----------------------------------------------

The devices_blank bench first read 2.021 V at ff_n40C_1v98_rchigh (285 MHz,
code 11, 0 dBm), against the 2.0 V rating, set by M2's drain-source voltage.
In blank M2 is cut, so OUT rests at the 1.98 V supply, while M1 holds its drain
near SRC. With the blank unit across GATE and SRC, the burst's loop current
ran through Ls and swung SRC by 40 mV, and its low side added to M2's
drain-source voltage. Three attempts were recorded on the schematic at that
corner and tone. A 14 pF unit across GATE and SRC read 2.015 V, because the
loop current through Ls barely falls as the unit grows. The 8 pF unit returned
to VSS read 2.016 V, because the gate then swung down to 0.51 V, M1 turned off
at the trough and its drain followed the gate down. The 14 pF unit returned to
VSS read 1.987 V, and it is the design: the loop current bypasses Ls and the
gate's swing stays small enough that M1 conducts throughout (1.988 V on the
extraction). Its off capacitance now loads GATE to VSS in receive (0.25 pF on
the extraction), which the gate-source bank's fixed MIM gives back.

Gate lifted by the blank unit's hold
------------------------------------

The blank unit's inner node NB was first held at VHOLD through 165 kohm. In
blank the switch holds NB at 0 V, so when RXEN rose NB recharged towards VHOLD
through the unit for more than 1 us, lifting the gate by 30 mV and the drain
current from 3.1 to 4.7 mA while the recovery transient ran. NB is now held at
VSS, where the switch also puts it, so it does not move when RXEN rises, and
the gain settled within 1 dB 13 ns after RXEN rose on the schematic.

Codes' range lost to the lower hold voltage
-------------------------------------------

With the receive enable drawn, code 0 peaked at 343.15 MHz at tt_027C_1v80
(352.89 MHz before). The blank unit's off capacitance at the gate took the
input tank down, and the off units' junctions at the lower hold voltage
added capacitance at code 0 only, which narrowed the codes' range. Trimming
both fixed MIMs brought code 0 back, but with VHOLD at half of VDD code 15 on
the area-only netlist (make mim-check) then reached 281.15 MHz at
ss_085C_1v62_rclow (281 MHz at most). VHOLD was raised to 0.66 of VDD, the
highest that keeps an off drain-bank switch within the rating at -30 dBm, and
the fixed MIMs were trimmed again (0.74 pF and 87 fF), which left code 0 at
349.57 MHz at ss_n40C_1v62_rchigh and code 15 at 280.75 MHz.

Drain-bank switch gates over the rating in receive
--------------------------------------------------

The devices_receive bench on the extraction then read 2.051 V at
ff_n40C_1v98_rchigh (345 MHz, code 1, -30 dBm), set by the gate-source voltage
of the on drain-bank switches. Behind their 21 kohm feeds the gates floated at
RF and took 70 mV of swing from the off bits' gate lines (9.3 fF from G1 to
G0) and inner nodes (4.3 fF from N3 to G0) that run beside them. The drain
bank's switch gates now sit on the code pins with no feed resistor, behind the
board's 1 kohm drivers, and the figure read 1.986 V. The off switches' gates
no longer ride their drains' swing, so the off units gained capacitance and
code 0 fell to 347.66 MHz at ss_n40C_1v62_rchigh. A 25 um switch to win it
back gave a bank Q of 49.1 at ss_085C_1v62_rclow (50 at least) and was
dropped. Both banks' units were enlarged instead (8.07 and 8.98 um) to widen
the codes' range, and the fixed MIMs trimmed to 0.69 pF and 62 fF. Code 0 then peaked at
349.97 MHz at ss_n40C_1v62_rchigh, code 15 at 280.56 MHz on the area-only
netlist at ss_085C_1v62_rclow, and the largest in-band step was 9.52 MHz at
ff_n40C_1v98_rchigh.

Start-up slowed by the blank unit
---------------------------------

The power bench at ff_n40C_1v98_rchigh read a start-up error of 7.07% and a
settle change of 2.41% (1% each at most). The blank unit's 14 pF holds the
gate's DC in receive, so the gate charged through the 44 kohm feed into about
60 pF, and the unit's inner node, coupled up through the unit as the supply
rose, decayed through its 165 kohm hold with a time constant near 5 us. The
hold was cut to 40 kohm, which left 2.73%, and the feed to 25 kohm, which
brings the gate's time constant to about 1.5 us. Both are shunts at the gate,
and together they cost about 0.035 of F.

Process point refused by the trim
---------------------------------

``make records-spread`` at 679530e refused process sample 96 of 200 at
ss_n40C_1v62_rchigh and ff_n40C_1v98_rchigh. The procedure fits the peak
region of each measured code, and at code 15 that sample's region placed the
peak only to 0.65 and 0.87 MHz RMS at the tester's stated 0.05 dB, against the
0.5 MHz that the procedure accepts, so the part is refused rather than trimmed
on an uncertain peak. At 9c0c065 the same sample is refused (0.55 and
0.81 MHz RMS). Open, and listed in signoff/pending as spread_refused.

Model supply current off at the fast corner after the cascode divider
---------------------------------------------------------------------

Once VCAS came from the 0.785 divider, the model_supply row read 16.37% at
ff_n40C_1v98_rchigh (at 0.92 V) against 7.94% at tt_027C_1v80. Below about
1 V the starved reference leaves IREF and the gate near VDD, D1 sits within
30 mV of VSS, and M2's gate near its threshold sets the current with its own
drain near VDD. The cascode cut had been fitted from one sweep of M2's gate at
the bias's gate and drain, so it took no account of the drain (M2's barrier
lowering halved the transistors' current at 0.6 V of cascode gate as the drain
fell from 1.98 to 0.8 V) or of the gate, and the model drew 0.40 mA at 0.80 V
where the transistors drew 0.20 mA. A drain term alone, fitted against a second
sweep at half the supply, brought the fast corner to 5.41% and put
tt_027C_1v80 at 23.20%, because at typical the raised gate still lowers D1 and
lifts the current where M2 cuts it. The cut now moves with both the drain
(dibl) and the gate (cut_gate), fitted together from three sweeps of M2's gate:
at the bias, at half the supply, and at half the supply with the gate 0.15 V
up. The mirror takes the same terms with its replica's drain and gate at IREF.
The row then read 5.46% at tt_027C_1v80, 5.50% at ss_085C_1v62_rclow, 6.91% at
ss_n40C_1v62_rchigh, 5.54% at ss_085C_1v62_rchigh and 2.26% at
ff_n40C_1v98_rchigh.

Mirror ratio hung on how ngspice read nf
----------------------------------------

M3 was written as w=10 nf=2 and M1 as w=300 nf=60. ngspice picks a model bin
by w/nf only under ngbehavior=hsa and by the whole w otherwise, so a deck run
without the kit's setting put the devices in other bins. On the schematic at
tt_027C_1v80 the mirror ratio (M1's drain current over a 100 uA reference)
read 31.30 with the setting and 31.66 without it, and 37.07 without it once
M3 alone was split into fingers. M1, M2 and M3 are now written as they are
drawn, one 5 um finger's width with m as the finger count (and mult for the
whole device's mismatch), and the ratio reads 31.30 both ways.

The whole width also reached the corners. The kit shifts each device's
threshold at a process corner by a factor of its instance w (delvto in
models_fet.spice), so M3 at w=10 against M1's drawn fingers at w=5 read 35.18
instead of 34.50 at ff_n40C_1v98_rchigh, where the power bench read 7.152 mW
with the old bias schematic and reads 7.020 mW with the drawn bias.

Metal3 too close to the bias MIM
--------------------------------

The first drawing of syltune_bias brought the MIM's top plate down on metal4
to a via3 just under the bottom plate, and DRC failed on capm.11 (metal3 at
least 1.34 um from the MIM), capm.2b_a (1.2 um from the bottom plate) and the
wide-metal3 spacing. The metal4 now runs under the bottom plate to a via3
past its corner, 1.34 um clear of both.

Mirror ratio high at the fast corner
------------------------------------

On the drawn bias and core (benches/block_bias.sp) the mirror ratio reads
31.30 at tt_027C_1v80, 30.48 at ss_085C_1v62_rclow and 34.50 at
ff_n40C_1v98_rchigh, against the 30 that the fingers set. At the fast, cold
corner the mirror node (IREF, 0.731 V) sits only 0.12 V above M3's drain, so
the replica cascode M4 leaves saturation and M3's drain falls to 0.613 V
against 0.723 V on M1's. Raising M4's gate alone by 0.4 V took M3's drain to
0.702 V and the ratio to 30.96, so the drain mismatch carries nearly all of
the error. The power bench read the same 34.4 there before the bias was drawn.
Not fixed: M1's drain follows VCAS, which is set at 0.785 of VDD for M2's
rating, and at that corner it sits within 10 mV of the mirror node, so no
replica can hold M3's drain at M1's there. The bias_ratio row holds 28.5 to
36, which passes the corners and fails a mirror one finger short or long.

OUT cut off from its pin at the drain bank's spine
--------------------------------------------------

The first macro took OUT to the right edge on a metal5 run that started where
the drain bank's spine was expected to end, at the top of its array. The spine
ends at the last row with active units, 15.4 um short of that, so LVS found
the core's OUT apart from the OUT pin. The run now starts over the spine.

Route coupling from OUT to GATE
-------------------------------

OUT first left the core on a 6.2 um metal5 run 2.2 um under the core's GATE
bar and rose beside the bar's end, which the macro's extraction gave as
2.61 fF from OUT to GATE. The run now sits 10 um lower and is 2.5 um wide, and
the rise keeps 3.3 um from the bar, which leaves 0.47 fF.

Code 0's reach lost to the routes
---------------------------------

With the drawn routes in place of the estimated loads, code 0 peaked at
347.13 MHz at ss_n40C_1v62_rchigh (349 at least), against 350.23 MHz with the
estimates. The source route ran 12 um wide along the channel and GATE 10 um
wide down to the blank bar, and the macro's extraction gave GATE and SRC
25 fF and 39 fF to ground and 15 fF between them. The source route was
narrowed to 6 um between the core and the bank with a 3 um lead to its pin,
and GATE to 5 um below the core (347.50 MHz). The gate-source bank's fixed
MIM then went from 18.4 to 18.0 um (348.27 MHz) and to 17.4 um (349.42 MHz),
which leaves code 15 at 280.04 MHz at ss_085C_1v62_rclow on the netlist
without Magic's term across the MIMs (281 at most).

Channel tracks crossing on one metal
------------------------------------

The first channel under the core row gave each net a metal rather than a
height, and the bias block's VCAS could reach the core's bar only across VSS
and RXEN on metal1 and metal2. The channel grew from 8 to 14 um and each net
took a track of its own (VCAS2, RXEN, VSS, VCAS, VDD, VHOLD), with the
verticals on the metals that the tracks they cross do not use. The stack
into the core's VCAS bar then sat 1.05 um from the decoupling MIM (capm.11
and capm.2b_a), and was lowered to keep 1.3 um.
