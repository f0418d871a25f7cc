cap_sensor: one capacitive conversion through the counter, 10 pF on CS
* benches/cap_case.inc with fixture.inc's sensor, 10 pF from CS to VSS beside the pad's 5 pF.
* About 8.6 us a period at tt: the wait, the dropped period, the gate and the last period end
* within about 105 us; 125 us leave room for a period 25 % long.
.param tstop=125u tmax=20n
.include $ROOT/benches/cap_case.inc
.end
