* Passive pad with known noise parameters at 300 K
* 15.9155 nH (30 ohm at 300 MHz) and 20 ohm in series, then 200 ohm across OUT
LPAD in a 15.9155n
RSERIES a out 20
RSHUNT out 0 200
.temp 26.85
