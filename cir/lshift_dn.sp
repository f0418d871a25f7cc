* lshift_dn: the oscillator output from VDD level down to the VDDD domain.
*
* Ports: A     input at VDD level (OSC, from osc_core's output inverter)
*        Y     output at VDDD level (OSC_D), in phase with A; drives the counter's synchroniser
*              (about 20 fF with its wire)
*        VDDD VDD VSS
*
* An hv inverter on VDDD takes the VDD-level input directly: its thick gate oxide stands 3.6 V
* on A, and its PMOS (n-well at VDDD) is off while A is above VDDD - |Vtp|. Its output AB swings
* only 0..VDDD, so the second inverter, which restores the phase and drives the load, is lv: a
* 1.2 V gate sees nothing above VDDD. VDD itself is not used (a port for the common level-shifter
* pin-out; no device connects to it).
* Duty (design review R9): OSC_D high and low times >= 150 ns at 2.2 MHz (227 ns each). The slow
* edge is AB rising through the hv PMOS at Vsg = VDDD (1.08 V at ss_cold, about 0.1..0.2 V over
* its threshold), but with the lv gate as its only load the two delays differ by under 1 ns at
* tt, ss_cold and ff_hot against 77 ns of margin (lshift bench, schematic: 226.9..227.7 ns).

.subckt lshift_dn A Y VDDD VDD VSS
* stage 1, hv on VDDD: PMOS 4x the NMOS because its overdrive is a tenth of the NMOS's (A high
* is VDD, A low leaves the PMOS only VDDD)
XI1P AB A VDDD VDDD sg13_hv_pmos w=4u l=0.45u
XI1N AB A VSS VSS sg13_hv_nmos w=1u l=0.45u
* stage 2, lv on VDDD: drives about 20 fF in well under a nanosecond at ss_cold, 1.08 V
XI2P Y AB VDDD VDDD sg13_lv_pmos w=2u l=0.13u
XI2N Y AB VSS VSS sg13_lv_nmos w=1u l=0.13u
* wire estimate: AB between the stages (about 10 um)
Cw_ab AB VSS 1f $ wire estimate
.ends lshift_dn
