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
* The source fades as its headroom (VDD less IREF) falls below about 0.2 V, as
* a real reference's output device leaves saturation, so a supply ramp can
* start every node from zero.
BIREF VDD IREF i = 100u*tanh(max(v(VDD,IREF),0)/0.07)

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
.ends syltune_board
