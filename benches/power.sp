* Syltune supply power and start-up

.include $ROOT/spice/syltune_lna_routed.spice
.include $ROOT/board/syltune_board.spice

* supply ramp and board at code 7
VDD vdd 0 pwl(0 0 1u {vdd})
VEMF emf 0 dc 0
XSRC emf in syltune_source
XBRD in rfin src out iref_board code3 code2 code1 code0 rxen vdd syltune_board code=7
XDUT rfin src out_dut iref code3 code2 code1 code0 rxen vdd 0 0 syltune_lna

* current probes for the mirror ratio
* RL returns about 1% of the drain current to VDD inside the core, around
* VDRAIN, so the ratio reads that much low.
VDRAIN out out_dut 0
VREF iref_board iref 0

* Start from the operating point at zero supply. The gate charges through the
* feed resistor into CB and the gate capacitance (about 1.8 us), and the drain
* current, exponential in the gate voltage near threshold, takes about seven
* time constants to come within 1%.
.tran 5n 30u
.save v(vdd) i(vdd) i(vdrain) i(vref)

* supply current at four times
.meas tran idd_start_ma find par('-1000*i(vdd)') at=20u
.meas tran idd_a_ma avg par('-1000*i(vdd)') from=18u to=20u
.meas tran idd_b_ma avg par('-1000*i(vdd)') from=23u to=25u
.meas tran idd_c_ma avg par('-1000*i(vdd)') from=28u to=30u
.meas tran settle_change_pct param='100*abs(idd_c_ma-idd_b_ma)/idd_c_ma'
.meas tran startup_error_pct param='100*abs(idd_start_ma-idd_c_ma)/idd_c_ma'

* power and mirror ratio from the last window
.meas tran supply_mw avg par('-1000*v(vdd)*i(vdd)') from=28u to=30u
.meas tran mirror_ratio avg par('i(vdrain)/i(vref)') from=28u to=30u

.end
