* Syltune board network

* EMF behind the 50 ohm source; noiseless, so a noise bench adds it back at 290 K
.subckt syltune_source EMF IN
RS EMF IN 50 noisy=0
.ends syltune_source

* off-chip inductors, 2 pF mixer load, reference current and code drivers
* Ls is 4.7 nH so that the input's real part stays near 50 ohm at the slow,
* high-capacitance corners, where the input tank sits furthest under the
* drain tank that the code follows.
.subckt syltune_board IN RFIN SRC OUT IREF CODE3 CODE2 CODE1 CODE0 RXEN VDD
+ params: code=0 lg=100n ls=4.7n ld=68n iref=100u lg_tol=1 ld_tol=1 iref_tol=1 rxen_rise=-1

* inductors at Q = 40 and 315 MHz
.param wq = {2*3.14159265*315e6/40}
LG IN LGX {lg*lg_tol}
RLG LGX RFIN {wq*lg*lg_tol}
LS SRC LSX {ls}
RLS LSX 0 {wq*ls}
LD VDD LDX {ld*ld_tol}
RLD LDX OUT {wq*ld*ld_tol}

* mixer input, AC-coupled
CLOAD OUT 0 2p

* reference current, drawn from VDD
* The source fades as its headroom (VDD less IREF) falls below about 0.2 V, as
* a real reference's output device leaves saturation, so a supply ramp can
* start every node from zero.
BIREF VDD IREF i = {iref*iref_tol}*tanh(max(v(VDD,IREF),0)/0.07)

* fused code pins, static at VSS or VDD, through 1 kohm
.param b3 = {floor(code/8)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
EC3 C3X 0 VDD 0 {b3}
EC2 C2X 0 VDD 0 {b2}
EC1 C1X 0 VDD 0 {b1}
EC0 C0X 0 VDD 0 {b0}
RC3 C3X CODE3 1k
RC2 C2X CODE2 1k
RC1 C1X CODE1 1k
RC0 C0X CODE0 1k

* receive enable from the reader's controller, through 1 kohm with a 2 ns
* edge: at VSS (blank) until rxen_rise, at VDD (receive) after it. The
* default, a rise before time 0, receives throughout; a rise after the
* run's end blanks throughout.
BRX RXX 0 v = v(VDD)*min(max((time-{rxen_rise})/2n, 0), 1)
RRX RXX RXEN 1k
.ends syltune_board

* bond wires of the supply and ground pins, 1 nH and 0.1 ohm each
* VSS and VSSD each have their own wire to the board's ground, so the drain
* tank's current does not flow through the core's ground inductance.
.subckt syltune_package VDD VDDPIN VSSPIN VSSDPIN params: l=1n r=0.1
LVDD VDD VDDX {l}
RVDD VDDX VDDPIN {r}
LVSS 0 VSSX {l}
RVSS VSSX VSSPIN {r}
LVSSD 0 VSSDX {l}
RVSSD VSSDX VSSDPIN {r}
.ends syltune_package
