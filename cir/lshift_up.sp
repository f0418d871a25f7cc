* lshift_up: a logic level from the VDDD domain (1.08 .. 1.32 V) up to VDD (2.7 .. 3.6 V).
*
* Ports: A     input at VDDD level
*        Y     output at VDD level, in phase with A
*        VDDD VDD VSS
*
* First cut: an inverter at VDDD gives A's complement; two hv NMOS pull-downs, driven by A and
* its complement, flip a cross-coupled hv PMOS pair. The pull-downs are wide (a 1.2 V gate on an
* hv NMOS) and the PMOS pair narrow and long so that the NMOS wins at ss_cold and 1.08 V.

.subckt lshift_up A Y VDDD VDD VSS
* complement of A in the VDDD domain
XIP AB A VDDD VDDD sg13_hv_pmos w=2u l=0.45u
XIN AB A VSS VSS sg13_hv_nmos w=1u l=0.45u
* pull-downs: 1.2 V on the gate, W/L 20
XN1 YB A VSS VSS sg13_hv_nmos w=10u l=0.5u
XN2 YI AB VSS VSS sg13_hv_nmos w=10u l=0.5u
* cross-coupled loads, weak
XP1 YB YI VDD VDD sg13_hv_pmos w=0.5u l=1u
XP2 YI YB VDD VDD sg13_hv_pmos w=0.5u l=1u
* output inverter at VDD
XOP Y YB VDD VDD sg13_hv_pmos w=2u l=0.45u
XON Y YB VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends lshift_up
