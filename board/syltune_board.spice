* Syltune board network

* EMF behind the 50 ohm source; noiseless, so a noise bench adds it back at 290 K
.subckt syltune_source EMF IN
RS EMF IN 50 noisy=0
.ends syltune_source

* off-chip inductors, 2 pF mixer load, reference current and code drivers
.subckt syltune_board IN RFIN SRC OUT IREF CODE3 CODE2 CODE1 CODE0 VDD
+ params: code=0 lg=100n ls=3.3n ld=68n

* inductors at Q = 40 and 315 MHz
.param wq = {2*3.14159265*315e6/40}
LG IN LGX {lg}
RLG LGX RFIN {wq*lg}
LS SRC LSX {ls}
RLS LSX 0 {wq*ls}
LD VDD LDX {ld}
RLD LDX OUT {wq*ld}

* mixer input, AC-coupled
CLOAD OUT 0 2p

* reference current, drawn from VDD
IREF VDD IREF 100u

* code pins through 1 kohm with 1 ns edges; dc for small-signal runs
.param b3 = {floor(code/8)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
VC3 C3X 0 dc {vdd*b3} pwl(0 0 1n {vdd*b3})
VC2 C2X 0 dc {vdd*b2} pwl(0 0 1n {vdd*b2})
VC1 C1X 0 dc {vdd*b1} pwl(0 0 1n {vdd*b1})
VC0 C0X 0 dc {vdd*b0} pwl(0 0 1n {vdd*b0})
RC3 C3X CODE3 1k
RC2 C2X CODE2 1k
RC1 C1X CODE1 1k
RC0 C0X CODE0 1k
.ends syltune_board
