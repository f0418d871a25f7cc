* lshift_up: a logic level from the VDDD domain (1.08 .. 1.32 V) up to VDD (2.7 .. 3.6 V).
*
* Ports: A     input at VDDD level (SEL0, SEL1 or EN from the counter's 1.2 V logic)
*        Y     output at VDD level, in phase with A; drives mux4's decode or the enables of the
*              bias, V2I and core (tens of hv gates: about 100 fF with the wire)
*        VDDD VDD VSS
*
* An lv inverter at VDDD gives A's complement AB (its gates see A, at most VDDD). Two hv NMOS
* pull-downs, driven by A and AB, flip a cross-coupled hv PMOS pair at VDD; an hv inverter on
* YB gives Y. No static current once it has switched.
* The ratio sets the worst case: at ss, -40 C, VDDD = 1.08 V the hv NMOS has only 0.2..0.3 V of
* overdrive, while the PMOS it fights has VDD (up to 3.6 V) on its gate. So the pull-downs are
* wide (W/L 20) and the PMOS pair narrow and long (W/L 0.5); the PMOS pair only has to lift the
* opposite node, which the pull-down has let go. With 100 fF on Y: 1.5 ns up and 2.2 ns down at
* ss, -40 C, VDDD 1.08 V, VDD 3.6 V; 0.8 ns and 1.6 ns at ff_hot (lshift bench, schematic).

.subckt lshift_up A Y VDDD VDD VSS
* complement of A in the VDDD domain, lv
XIP AB A VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XIN AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* pull-downs: 1.08 .. 1.32 V on an hv gate, W/L 20
XN1 YB A VSS VSS sg13_hv_nmos w=10u l=0.5u
XN2 YI AB VSS VSS sg13_hv_nmos w=10u l=0.5u
* cross-coupled loads, weak
XP1 YB YI VDD VDD sg13_hv_pmos w=0.5u l=1u
XP2 YI YB VDD VDD sg13_hv_pmos w=0.5u l=1u
* output inverter at VDD, sized for about 100 fF
XOP Y YB VDD VDD sg13_hv_pmos w=4u l=0.45u
XON Y YB VSS VSS sg13_hv_nmos w=2u l=0.45u
* wire estimates: AB and the cross-coupled nodes (about 10 um each)
Cw_ab AB VSS 1f $ wire estimate
Cw_yb YB VSS 1f $ wire estimate
Cw_yi YI VSS 1f $ wire estimate
.ends lshift_up
