* mux4: four-way sensor input mux with separate force and sense switches and pad clamps.
*
* Ports: IN0..IN3  sensor pads (each sensor from its pad to VSS, 20 pF at the pad)
*        FORCE     the V2I pass device's source side: carries the sensor current to the pad
*        SENSE     the V2I OTA's - input: sees the pad through a switch that carries no current
*        S1H S0H   channel select at VDD level (S1H S0H = 01 selects IN1)
*        ENH       enable at VDD level; all switches off while it is low
*        REFH      VDD level: high selects the on-chip reference resistor RREF in place of
*                  IN0..IN3 (the capacitive mode and the reference reading)
*        VDD VSS
*
* Topology: per channel an NMOS force switch (FORCE to pad) and a small NMOS sense switch
* (SENSE to pad) on one gate, so the force switch's drop lies inside the V2I loop and is
* regulated out: the switches sit where their resistance and leakage do not enter the signal
* ("Oscillator-Based CMOS Readout Interfaces for Gas Sensing Applications", section 4.1.3). Each pad has primary clamps from kit MOS: a gate-off NMOS to VSS and a gate-off PMOS
* to VDD, whose drain junctions catch a pad driven below VSS or above VDD.
* Decode: NAND3 of ENS = ENH and not REFH with the two select levels gives each input's request
* (low active), NAND2(ENH, REFH) the reference's; each gate is NOR5(request, the four other
* gates) through two inverters, so a gate can rise only after every other gate has fallen below
* the NOR's switching point: break-before-make at the switch gates themselves, with ENH low
* forcing every gate to VSS.
*
* Leakage (the row limit is 0.5 nA at ff_hot, the target 0.1 nA): with FORCE and SENSE at 0.2 V
* and the other pads near 0 V, the three off force switches (four with the reference's, RREF near 0 V
* through its 10 kOhm) leak by subthreshold conduction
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

* the reference: force and sense switches on gate G, as an input's, to RREF (no pad, no clamps)
* RREF = rppd 1 x 36.2 um (9.37 kOhm, +185 Ohm over -40..85 C) in series with rhigh
* 4 x 1.7 um (630 Ohm, -183 Ohm): 10.000 kOhm at tt, moving 0.21 % over -40..85 C against 2.0 %
* for rppd alone (tc2 left over); schematic, scratch runs of the pair
.subckt mux4_ref FORCE SENSE G VSS
XMF FORCE G RT VSS sg13_hv_nmos w=16u l=0.6u ng=2
XMS SENSE G RT VSS sg13_hv_nmos w=1u l=0.6u
XRP RT RM VSS rppd w=1u l=36.2u b=0
XRH RM VSS VSS rhigh w=4u l=1.7u b=0
* wire estimate: the switches to the resistor pair (about 30 um of Metal2)
Cw_rt RT VSS 4f $ wire estimate
.ends mux4_ref

* CMOS inverter, NAND2, NAND3, NOR2 and NOR5 at VDD level; 0.45 um hv devices, sized for a few ns edges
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

.subckt mux4_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
XPB Y B VDD VDD sg13_hv_pmos w=2u l=0.45u
XNA Y A N1 VSS sg13_hv_nmos w=2u l=0.45u
XNB N1 B VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends mux4_nand2

.subckt mux4_nor2 A B Y VDD VSS
XPA P1 A VDD VDD sg13_hv_pmos w=4u l=0.45u
XPB Y B P1 VDD sg13_hv_pmos w=4u l=0.45u
XNA Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XNB Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends mux4_nor2

* NOR5: the series PMOS stack sets a low switching point (under 1 V), so the output rises only
* once every input, the other channels' gates among them, is well down; the stack is wider
* than a NOR4's (5 um) to keep its rise within a few ns
.subckt mux4_nor5 A B C D E Y VDD VSS
XPA P1 A VDD VDD sg13_hv_pmos w=5u l=0.45u
XPB P2 B P1 VDD sg13_hv_pmos w=5u l=0.45u
XPC P3 C P2 VDD sg13_hv_pmos w=5u l=0.45u
XPD P4 D P3 VDD sg13_hv_pmos w=5u l=0.45u
XPE Y E P4 VDD sg13_hv_pmos w=5u l=0.45u
XNA Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XNB Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
XNC Y C VSS VSS sg13_hv_nmos w=1u l=0.45u
XND Y D VSS VSS sg13_hv_nmos w=1u l=0.45u
XNE Y E VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends mux4_nor5

.subckt mux4 IN0 IN1 IN2 IN3 FORCE SENSE S1H S0H ENH REFH VDD VSS
* select complements
XI1 S1H S1B VDD VSS mux4_inv
XI0 S0H S0B VDD VSS mux4_inv
* ENS = ENH and not REFH: NOR2(not ENH, REFH)
XIE ENH ENB VDD VSS mux4_inv
XES ENB REFH ENS VDD VSS mux4_nor2
* requests, low active: R0 = 00, R1 = 01, R2 = 10, R3 = 11, RR = the reference; all high while
* ENH is low, R0..R3 high while REFH is high
XD0 ENS S1B S0B R0 VDD VSS mux4_nand3
XD1 ENS S1B S0H R1 VDD VSS mux4_nand3
XD2 ENS S1H S0B R2 VDD VSS mux4_nand3
XD3 ENS S1H S0H R3 VDD VSS mux4_nand3
XDR ENH REFH RR VDD VSS mux4_nand2
* break-before-make: each gate waits for the other four to fall
XB0 R0 G1 G2 G3 GR N0 VDD VSS mux4_nor5
XB1 R1 G0 G2 G3 GR N1 VDD VSS mux4_nor5
XB2 R2 G0 G1 G3 GR N2 VDD VSS mux4_nor5
XB3 R3 G0 G1 G2 GR N3 VDD VSS mux4_nor5
XBR RR G0 G1 G2 G3 NR VDD VSS mux4_nor5
* two inverters a gate: delay after the NOR and drive for the switch gates
XA0 N0 M0 VDD VSS mux4_inv
XA1 N1 M1 VDD VSS mux4_inv
XA2 N2 M2 VDD VSS mux4_inv
XA3 N3 M3 VDD VSS mux4_inv
XAR NR MR VDD VSS mux4_inv
XG0 M0 G0 VDD VSS mux4_inv
XG1 M1 G1 VDD VSS mux4_inv
XG2 M2 G2 VDD VSS mux4_inv
XG3 M3 G3 VDD VSS mux4_inv
XGR MR GR VDD VSS mux4_inv
* channels
XC0 IN0 FORCE SENSE G0 VDD VSS mux4_chan
XC1 IN1 FORCE SENSE G1 VDD VSS mux4_chan
XC2 IN2 FORCE SENSE G2 VDD VSS mux4_chan
XC3 IN3 FORCE SENSE G3 VDD VSS mux4_chan
XCR FORCE SENSE GR VSS mux4_ref
* wire estimates: FORCE and SENSE run past the four channels and the reference (about 120 um of
* Metal2 each); the decode's gate lines (about 40 um each)
Cw_force FORCE VSS 15f $ wire estimate
Cw_sense SENSE VSS 15f $ wire estimate
Cw_g0 G0 VSS 5f $ wire estimate
Cw_g1 G1 VSS 5f $ wire estimate
Cw_g2 G2 VSS 5f $ wire estimate
Cw_g3 G3 VSS 5f $ wire estimate
Cw_gr GR VSS 5f $ wire estimate
.ends mux4
