cap_short_vdd: one capacitive conversion through the counter, CS shorted to VDD
* benches/cap_case.inc with CS tied to VDD through 1 mOhm. With no OSC edge the counter's 2 ms
* watchdog ends the conversion (no_osc); the run stops once the counts are read, or at 2.03 ms;
* past the channel's start the time step may grow to 500 ns.
.param tstop=2.03m tmax=500n
RSHORT cs vdd 1m
.include $ROOT/benches/cap_case.inc
.end
