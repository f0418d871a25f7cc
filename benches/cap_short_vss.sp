cap_short_vss: one capacitive conversion through the counter, CS shorted to VSS
* benches/cap_case.inc with CS tied to VSS through 1 mOhm. With no OSC edge the counter's 2 ms
* watchdog ends the conversion (no_osc); the run stops once the counts are read, or at 2.03 ms.
* Nothing in the channel moves after its start, so past the start the time step may grow to
* 500 ns (a scratch run at tt: 79 s, 9239 time points, against 660 s with 20 ns).
.param tstop=2.03m tmax=500n
RSHORT cs 0 1m
.include $ROOT/benches/cap_case.inc
.end
