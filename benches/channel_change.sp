channel_change: SEL from 1 kOhm to 1 MOhm, settling of the mirror's output before the counter's wait ends
* The whole channel as transistors (fixture.inc), IN0 (1 kOhm) selected from DC, then at 5 us the
* logic switches SEL to 11 (IN3, 1 MOhm) with 2 ns edges through about 1 kOhm. The mux breaks
* before it makes, the V2I pulls the new pad to VREF, and the mirror's gate node, tens of pF at
* 20 nA a unit, follows. The figures are the currents of the mirror's two supply pins, through
* the channel's ammeters: VDD carries every PMOS mirror device's current (the input I, ISRC and
* the sink's feed, 1.2 I), VSS the NMOS pair's (the sink's feed and ISNK, 0.2 I). Both are taken
* behind the cascodes, where the steering switches' charge spikes do not reach. measure.py settle
* prints t_settle_us, the later of the two times from the switch until each stays within 1 % of
* its final value (the mean of the record's last tenth); the counter waits 500 us after a change.
* The run is 700 us long.
.include $ROOT/benches/fixture.inc
.include $ROOT/cir/channel.sp
* the running channel on IN0 as the operating point: the ramp just above VL, the summing node at
* VCM and the latch reset
.ic v(xch.xcore.ramp)=0.9 v(xch.xcore.sum)=1.05 v(xch.xcore.q)=0
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
* on-chip decoupling of the analog supply (an estimate)
CVDD vdd 0 100p
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
CVDDD vddd 0 100p
VENS en_s 0 {vddd}
REN en_s en 1k
VS0S sel0_s 0 PWL(0 0 5u 0 5.002u {vddd})
RSEL0 sel0_s sel0 1k
VS1S sel1_s 0 PWL(0 0 5u 0 5.002u {vddd})
RSEL1 sel1_s sel1 1k
.save i(v.xch.vmvdd) i(v.xch.vmvss)
.control
* ngspice's default trtol (7): the schematic core needed trtol = 1 at ff_hot (it stopped with
* 'timestep too small' at node vref); with the extracted core the three corners run through with
* the default and give the settling times that trtol = 1 gave (111 / 57 / 154 us)
tran 0.2u 700u 0 0.2u
let ivdd = abs(i(v.xch.vmvdd))
let ivss = abs(i(v.xch.vmvss))
wrdata ivdd.txt ivdd
wrdata ivss.txt ivss
.endc
.end
