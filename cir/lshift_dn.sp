* lshift_dn: the oscillator output from VDD level down to the VDDD domain.
*
* Ports: A     input at VDD level (OSC)
*        Y     output at VDDD level (OSC_D), in phase with A
*        VDDD VDD VSS
*
* First cut: an hv inverter on VDDD takes the VDD-level input directly (its thick gate stands
* 3.6 V; its PMOS is off while A is above VDDD), a second hv inverter on VDDD restores the phase.

.subckt lshift_dn A Y VDDD VDD VSS
XI1P AB A VDDD VDDD sg13_hv_pmos w=4u l=0.45u
XI1N AB A VSS VSS sg13_hv_nmos w=1u l=0.45u
XI2P Y AB VDDD VDDD sg13_hv_pmos w=4u l=0.45u
XI2N Y AB VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends lshift_dn
