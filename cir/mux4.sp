* mux4: four-way sensor input mux with separate force and sense switches and pad clamps.
*
* Ports: IN0..IN3  sensor pads (each sensor from its pad to VSS, 20 pF at the pad)
*        FORCE     the V2I pass device's source side: carries the sensor current to the pad
*        SENSE     the V2I OTA's - input: sees the pad through a switch that carries no current
*        S1H S0H   channel select at VDD level (S1H S0H = 01 selects IN1)
*        ENH       enable at VDD level; all switches off while it is low
*        VDD VSS
*
* Topology: per channel an NMOS force switch (FORCE to pad) and a small NMOS sense switch
* (SENSE to pad) on one gate, so the force switch's drop lies inside the V2I loop and is
* regulated out: the switches sit where their resistance and leakage do not enter the signal
* ("Oscillator-Based CMOS Readout Interfaces for Gas Sensing Applications", section 4.1.3). Each pad has primary clamps from kit MOS: a gate-off NMOS to VSS and a gate-off PMOS
* to VDD, whose drain junctions catch a pad driven below VSS or above VDD.
* Decode: NAND3 of ENH and the two select levels gives each channel's request (low active);
* each channel's gate is NOR4(request, the three other gates) through two inverters, so a gate
* can rise only after every other gate has fallen below the NOR's switching point:
* break-before-make at the switch gates themselves, with ENH low forcing every gate to VSS.
*
* Leakage (the row limit is 0.5 nA at ff_hot, the target 0.1 nA): with FORCE and SENSE at 0.2 V
* and the other pads near 0 V, the three off force switches leak by subthreshold conduction
* (Vds = 0.2 V, Vgs = 0). For the hv NMOS at ff, 85 C the product Ron x leakage is lowest near
* L = 0.6 um (2.4 nOhm A against 6.9 at 0.45 um and 3.9 at 1 um; schematic, scratch runs of one
* device), so the force switch is 16u/0.6u: about 130 Ohm at ff_hot and about 18 pA off.
* Junction leakage at 0.2 V reverse bias is a few fA and does not count.

* one channel: force and sense switches on gate G, clamps at the pad
.subckt mux4_chan PAD FORCE SENSE G VDD VSS
* force switch: 16u/0.6u, two fingers; Ron about 130 Ohm at ff_hot (3.4 V Vgs, hot), less at
* tt and ss_cold (the cold mobility wins over the 2.5 V gate drive)
XMF FORCE G PAD VSS sg13_hv_nmos w=16u l=0.6u ng=2
* sense switch: carries only the OTA's gate leakage; small so that it leaks little when off
XMS SENSE G PAD VSS sg13_hv_nmos w=1u l=0.6u
* pad clamps, gate-off: small, so that their channel and junction leakage stays in the pA
XCN PAD VSS VSS VSS sg13_hv_nmos w=2u l=0.6u
XCP PAD VDD VDD VDD sg13_hv_pmos w=2u l=0.6u
.ends mux4_chan

* CMOS inverter, NAND3 and NOR4 at VDD level; 0.45 um hv devices, sized for a few ns edges
.subckt mux4_inv A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends mux4_inv

.subckt mux4_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
XPB Y B VDD VDD sg13_hv_pmos w=2u l=0.45u
XPC Y C VDD VDD sg13_hv_pmos w=2u l=0.45u
XNA Y A N1 VSS sg13_hv_nmos w=3u l=0.45u
XNB N1 B N2 VSS sg13_hv_nmos w=3u l=0.45u
XNC N2 C VSS VSS sg13_hv_nmos w=3u l=0.45u
.ends mux4_nand3

* NOR4: the series PMOS stack sets a low switching point (about 1 V), so the output rises only
* once every input, the other channels' gates among them, is well down
.subckt mux4_nor4 A B C D Y VDD VSS
XPA P1 A VDD VDD sg13_hv_pmos w=4u l=0.45u
XPB P2 B P1 VDD sg13_hv_pmos w=4u l=0.45u
XPC P3 C P2 VDD sg13_hv_pmos w=4u l=0.45u
XPD Y D P3 VDD sg13_hv_pmos w=4u l=0.45u
XNA Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XNB Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
XNC Y C VSS VSS sg13_hv_nmos w=1u l=0.45u
XND Y D VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends mux4_nor4

.subckt mux4 IN0 IN1 IN2 IN3 FORCE SENSE S1H S0H ENH VDD VSS
* select complements
XI1 S1H S1B VDD VSS mux4_inv
XI0 S0H S0B VDD VSS mux4_inv
* requests, low active: R0 = 00, R1 = 01, R2 = 10, R3 = 11, all high while ENH is low
XD0 ENH S1B S0B R0 VDD VSS mux4_nand3
XD1 ENH S1B S0H R1 VDD VSS mux4_nand3
XD2 ENH S1H S0B R2 VDD VSS mux4_nand3
XD3 ENH S1H S0H R3 VDD VSS mux4_nand3
* break-before-make: each gate waits for the other three to fall
XB0 R0 G1 G2 G3 N0 VDD VSS mux4_nor4
XB1 R1 G0 G2 G3 N1 VDD VSS mux4_nor4
XB2 R2 G0 G1 G3 N2 VDD VSS mux4_nor4
XB3 R3 G0 G1 G2 N3 VDD VSS mux4_nor4
* two inverters a gate: delay after the NOR and drive for the switch gates
XA0 N0 M0 VDD VSS mux4_inv
XA1 N1 M1 VDD VSS mux4_inv
XA2 N2 M2 VDD VSS mux4_inv
XA3 N3 M3 VDD VSS mux4_inv
XG0 M0 G0 VDD VSS mux4_inv
XG1 M1 G1 VDD VSS mux4_inv
XG2 M2 G2 VDD VSS mux4_inv
XG3 M3 G3 VDD VSS mux4_inv
* channels
XC0 IN0 FORCE SENSE G0 VDD VSS mux4_chan
XC1 IN1 FORCE SENSE G1 VDD VSS mux4_chan
XC2 IN2 FORCE SENSE G2 VDD VSS mux4_chan
XC3 IN3 FORCE SENSE G3 VDD VSS mux4_chan
* wire estimates: FORCE and SENSE run past the four channels (about 100 um of Metal2 each)
Cw_force FORCE VSS 12f $ wire estimate
Cw_sense SENSE VSS 12f $ wire estimate
.ends mux4
