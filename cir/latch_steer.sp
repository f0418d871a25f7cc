* latch_steer: the oscillator's SR latch and the current steering switches.
*
* Ports: SETB  active-low set, from the upper comparator through an inverter (ramp above VH)
*        RSTB  active-low reset, from the lower comparator (its OUT is low with the ramp below VL)
*        ENH   enable at VDD level; low holds the latch reset (Q low, QB high)
*        Q QB  latch outputs at VDD level
*        ISRC  the mirror's source output (current into this pin)
*        ISNK  the mirror's sink output (current out of this pin)
*        SUM   the integrator's summing node
*        DUMP  the dump follower's output, held at VCM
*        VDD VSS
*
* Latch: Q = not((SETB and QB) or ENB), an AOI21 with ENB = not ENH; QB = NAND3(RSTB, Q, ENH).
* ENH low forces Q low and QB high whatever SETB and RSTB are, so the core starts from a defined
* state. Q high: ISRC into SUM (the ramp falls, the integrator inverts), ISNK from DUMP.
* Q low: ISNK from SUM (the ramp rises), ISRC into DUMP.
* Steering: NMOS switches (gate at VDD, channel near VCM = 1.05 V: Vgs >= 1.65 V at 2.7 V).
* A cross-coupled NAND pair with a delay in each feedback path makes the two switch phases P1
* (Q state) and P0 (QB state) overlap high at every change: the switch that turns on is on before
* the other turns off (make before break), so neither mirror output ever stops. Each switch on
* the SUM side has a half-size dummy (source and drain on SUM) driven by the inverse of its
* phase, which takes back the channel charge that the switch throws onto SUM.

.subckt latch_steer SETB RSTB ENH Q QB ISRC ISNK SUM DUMP VDD VSS
* --- ENB = not ENH
XMENP ENB ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
XMENN ENB ENH VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* --- Q = AOI21(SETB, QB; ENB): pull-down (SETB series QB) parallel ENB,
* pull-up (SETB parallel QB) in series with ENB's PMOS
XMQN1 Q SETB QN VSS sg13_hv_nmos w=1u l=0.5u
XMQN2 QN QB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMQN3 Q ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMQP1 QP SETB VDD VDD sg13_hv_pmos w=2u l=0.5u
XMQP2 QP QB VDD VDD sg13_hv_pmos w=2u l=0.5u
XMQP3 Q ENB QP VDD sg13_hv_pmos w=2u l=0.5u
* --- QB = NAND3(RSTB, Q, ENH)
XMBN1 QB RSTB BN1 VSS sg13_hv_nmos w=1.5u l=0.5u
XMBN2 BN1 Q BN2 VSS sg13_hv_nmos w=1.5u l=0.5u
XMBN3 BN2 ENH VSS VSS sg13_hv_nmos w=1.5u l=0.5u
XMBP1 QB RSTB VDD VDD sg13_hv_pmos w=1u l=0.5u
XMBP2 QB Q VDD VDD sg13_hv_pmos w=1u l=0.5u
XMBP3 QB ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
* --- phase generator, NAND pair: P1 = NAND(QB, D0), P0 = NAND(Q, D1), D0 and D1 are P0 and P1
* through two inverters each (a few ns); both phases are high during every change
XMG1N1 P1 QB G1X VSS sg13_hv_nmos w=1u l=0.5u
XMG1N2 G1X D0 VSS VSS sg13_hv_nmos w=1u l=0.5u
XMG1P1 P1 QB VDD VDD sg13_hv_pmos w=1u l=0.5u
XMG1P2 P1 D0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XMG0N1 P0 Q G0X VSS sg13_hv_nmos w=1u l=0.5u
XMG0N2 G0X D1 VSS VSS sg13_hv_nmos w=1u l=0.5u
XMG0P1 P0 Q VDD VDD sg13_hv_pmos w=1u l=0.5u
XMG0P2 P0 D1 VDD VDD sg13_hv_pmos w=1u l=0.5u
* delay inverters: long channels set about 2 ns each way
XMD1AN P1B P1 VSS VSS sg13_hv_nmos w=0.5u l=2u
XMD1AP P1B P1 VDD VDD sg13_hv_pmos w=1u l=2u
XMD1BN D1 P1B VSS VSS sg13_hv_nmos w=0.5u l=2u
XMD1BP D1 P1B VDD VDD sg13_hv_pmos w=1u l=2u
XMD0AN P0B P0 VSS VSS sg13_hv_nmos w=0.5u l=2u
XMD0AP P0B P0 VDD VDD sg13_hv_pmos w=1u l=2u
XMD0BN D0 P0B VSS VSS sg13_hv_nmos w=0.5u l=2u
XMD0BP D0 P0B VDD VDD sg13_hv_pmos w=1u l=2u
* --- steering switches, 4/0.5: under 2 kOhm on, a drop of under 40 mV at 20 uA
* P1 high: ISRC to SUM, ISNK to DUMP
XSW1 ISRC P1 SUM VSS sg13_hv_nmos w=4u l=0.5u
XSW2 ISNK P1 DUMP VSS sg13_hv_nmos w=4u l=0.5u
* P0 high: ISRC to DUMP, ISNK to SUM
XSW3 ISRC P0 DUMP VSS sg13_hv_nmos w=4u l=0.5u
XSW4 ISNK P0 SUM VSS sg13_hv_nmos w=4u l=0.5u
* --- half-size dummies on SUM, driven by the inverse phases P1B and P0B
XDM1 SUM P1B SUM VSS sg13_hv_nmos w=2u l=0.5u
XDM4 SUM P0B SUM VSS sg13_hv_nmos w=2u l=0.5u
* drawn inside osc_core (layout/osc_core.tcl): its wiring comes from the extracted core
.ends latch_steer
