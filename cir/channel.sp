* channel: the whole Jujora resistance-to-digital channel, the level above the leaf blocks.
* Included by the decks (never listed as a cell, so that each block below keeps its own view).
*
* Ports: VDD VDDD VSS   analog supply (2.7..3.6 V), logic supply (1.08..1.32 V), ground
*        IN0..IN3       sensor pads (each sensor from its pad to VSS)
*        CS             the capacitive sensor's pad (sensor to VSS)
*        VREF VH VL VCM references from outside (0.2, 1.3, 0.8, 1.05 V); they see gates only
*        SEL0 SEL1 EN   the counter's held channel select and the enable, at VDDD level
*        MODE REF       the counter's held mode (1: capacitive) and reference request, VDDD level:
*                       either selects RREF in the mux; MODE alone puts the core in C mode
*        OSC_D          the oscillator output at VDDD level, to the counter
*
* The V2I holds the selected pad at VREF through the mux's sense line and passes the sensor
* current I = VREF/R into the mirror; the mirror sources and sinks I/10 into the oscillator core,
* whose period is T = 2 Cint (VH - VL) R / (0.1 VREF) = 0.5 ns/Ohm x R. The bias block feeds every
* OTA, comparator and follower and powers the channel down with EN low.
* Budget: VDD current <= 0.7 mA at 100 kOhm (limit 1 mA).

.subckt channel VDD VDDD VSS IN0 IN1 IN2 IN3 CS VREF VH VL VCM SEL0 SEL1 EN MODE REF OSC_D
* control up to VDD level
XLEN EN ENH VDDD VDD VSS lshift_up
XLS0 SEL0 S0H VDDD VDD VSS lshift_up
XLS1 SEL1 S1H VDDD VDD VSS lshift_up
XLMD MODE MODEH VDDD VDD VSS lshift_up
XLRF REF REFQ VDDD VDD VSS lshift_up
* REFH = MODEH or REFQ: a NOR2 and an inverter at VDD level, 0.45 um devices as mux4's decode
XORP1 ORP MODEH VDD VDD sg13_hv_pmos w=4u l=0.45u
XORP2 REFB REFQ ORP VDD sg13_hv_pmos w=4u l=0.45u
XORN1 REFB MODEH VSS VSS sg13_hv_nmos w=1u l=0.45u
XORN2 REFB REFQ VSS VSS sg13_hv_nmos w=1u l=0.45u
XORIP REFH REFB VDD VDD sg13_hv_pmos w=2u l=0.45u
XORIN REFH REFB VSS VSS sg13_hv_nmos w=1u l=0.45u
* input: mux, V2I, mirror
XMUX IN0 IN1 IN2 IN3 FORCE SENSE S1H S0H ENH REFH VDD VSS mux4
XV2I VREF SENSE FORCE DRAIN IBV ENH VDD VSS v2i
XMIR DRAIN ISRC ISNK MVDD MVSS mirror
* ammeters in the mirror's supply pins (0 V): benches read i(v.xch.vmvdd), the current of every
* PMOS mirror device (I + ISRC + the sink's feed, 1.2 I), and i(v.xch.vmvss), that of the NMOS
* pair (the sink's feed + ISNK, 0.2 I); behind the cascodes, free of the steering's switching
* spikes, and the same names whether the mirror is simulated from its schematic or its layout
VMVDD VDD MVDD 0
VMVSS MVSS VSS 0
* oscillator core and its bias
XCORE ISRC ISNK VCM VH VL CS OSC IBI IBH IBL IBD ENH MODEH VDD VSS osc_core
XBIAS ENH IBV IBI IBH IBL IBD VDD VSS bias
* OSC down to the logic supply
XLD OSC OSC_D VDDD VDD VSS lshift_dn
* wire estimates between blocks: FORCE and SENSE from the mux to the V2I (about 200 um of Metal2
* each), DRAIN to the mirror (100 um), ISRC and ISNK from the mirror to the core (100 um each),
* CS from its pad to the core (about 200 um), MODEH and REFH to the core and the mux (100 um)
Cw_force FORCE VSS 25f $ wire estimate
Cw_sense SENSE VSS 25f $ wire estimate
Cw_drain DRAIN VSS 12f $ wire estimate
Cw_isrc ISRC VSS 12f $ wire estimate
Cw_isnk ISNK VSS 12f $ wire estimate
Cw_cs CS VSS 25f $ wire estimate
Cw_modeh MODEH VSS 12f $ wire estimate
Cw_refh REFH VSS 12f $ wire estimate
.ends channel
