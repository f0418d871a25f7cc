* comparator: continuous-time threshold detector with a summed reference pair

.subckt comparator INP INN SP SN OUT IB ENH VDD VSS
* OUT high while (INP - INN) > (SN - SP), low with ENH low; the bias block sinks about 5 uA from IB
* (the devices of L = 0.5 um are at least 0.4 um wide: narrower, the kit's Magic generator leaves
* Metal1 0.177 um from the gate contact, against M1.b's 0.18 um)
* --- bias: IB into a diode PMOS; NB, an NMOS bias at IB/4 for the NMOS tails and sinks
XMPB IB IB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XMPN NB IB VDD VDD sg13_hv_pmos w=5u l=2u
XMNB NB NB VSS VSS sg13_hv_nmos w=0.5u l=2u
* --- stage 1: two PMOS pairs, each on its own tail of 2 x IB (10 uA), into one pair of loads:
* equal devices and currents give INP/INN and SP/SN the same gm, so that the step of SN (the
* summing node) at each reversal cancels against the ramp's; separate tails, because the pairs sit
* at different common modes (0.8..1.3 V against 1.05 V). W/L 40 for gm; 10 um2 a side (offset
* sigma about 1.4 mV a pair, which acts on the thresholds and trims out): the drains of 40 um2
* pairs held DA and DB slow at ss_cold. The bulks at their sources for headroom at ss_cold, 2.7 V
XMPT T1 IB VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XM1 DA INP T1 T1 sg13_hv_pmos w=20u l=0.5u ng=2
XM2 DB INN T1 T1 sg13_hv_pmos w=20u l=0.5u ng=2
XMPTS TS IB VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XMS1 DA SP TS TS sg13_hv_pmos w=20u l=0.5u ng=2
XMS2 DB SN TS TS sg13_hv_pmos w=20u l=0.5u ng=2
* loads: diodes W/L 0.5 and a cross-coupled pair at 0.72 of them, which leaves the load 0.28 of a
* diode's conductance and the stage monostable: the gain ahead of Y that the fast, hot corner needs
XMN1 DA DA VSS VSS sg13_hv_nmos w=1u l=2u
XMN2 DB DB VSS VSS sg13_hv_nmos w=1u l=2u
XMX1 DA DB VSS VSS sg13_hv_nmos w=0.72u l=2u
XMX2 DB DA VSS VSS sg13_hv_nmos w=0.72u l=2u
* --- stage 2: tail 8 x NB (about 10 uA); small short pair; loads W/L 0.9 with a cross-coupled
* pair at a third of them: with more gain here (a half, or a wider pair) the stage was no longer
* settled at 2 V/us at ss_cold
XMT2 T2 NB VSS VSS sg13_hv_nmos w=4u l=2u
XM3 EA DA T2 VSS sg13_hv_nmos w=2u l=0.5u
XM4 EB DB T2 VSS sg13_hv_nmos w=2u l=0.5u
XMP3 EA EA VDD VDD sg13_hv_pmos w=0.9u l=1u
XMP4 EB EB VDD VDD sg13_hv_pmos w=0.9u l=1u
XMY3 EA EB VDD VDD sg13_hv_pmos w=0.3u l=1u
XMY4 EB EA VDD VDD sg13_hv_pmos w=0.3u l=1u
* --- stage 3: tail 8 x NB; plain diode loads W/L 0.5 (gain about 4, about 1 ns); a wider pair
* or boosted loads here slowed stage 2 or this stage more than their gain gave
XMT3 T3 NB VSS VSS sg13_hv_nmos w=4u l=2u
XM5 FA EA T3 VSS sg13_hv_nmos w=2u l=0.5u
XM6 FB EB T3 VSS sg13_hv_nmos w=2u l=0.5u
XMP5 FA FA VDD VDD sg13_hv_pmos w=0.5u l=1u
XMP6 FB FB VDD VDD sg13_hv_pmos w=0.5u l=1u
* --- push-pull onto Y: XMP7 copies FA x 2 (pulls Y up as INP rises), XMP8 copies FB x 1 into
* the NMOS mirror XMN8/XMN7 (x 2), which pulls Y down
XMP7 Y FA VDD VDD sg13_hv_pmos w=1u l=1u
XMP8 DC FB VDD VDD sg13_hv_pmos w=0.5u l=1u
XMN8 DC DC VSS VSS sg13_hv_nmos w=0.5u l=1u
XMN7 Y DC VSS VSS sg13_hv_nmos w=1u l=1u
* --- Z = not Y, held to 2 x IB (PMOS) and 8 x NB (NMOS), about 10 uA: Y's crossing into Z is
* where the slow ramp's delay grows, so Z gets the current. The NMOS twice the PMOS puts Z's
* switching point lower on Y's swing from VSS (the upper comparator's edge); no inverter is held
* at its switching point by a load, and none draws more than its limit
XMZP ZP IB VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XI1P Z Y ZP VDD sg13_hv_pmos w=0.4u l=0.5u
XI1N Z Y ZN VSS sg13_hv_nmos w=0.8u l=0.5u
XMZN ZN NB VSS VSS sg13_hv_nmos w=4u l=2u
* --- OUT = not Z, held to IB/2 and 2 x NB (about 2.5 uA), which pays for Z's current within
* the 100 uA row; drives the latch input or SETB's inverter
XMOP OP IB VDD VDD sg13_hv_pmos w=10u l=2u
XI2P OUT Z OP VDD sg13_hv_pmos w=2.5u l=0.5u
XI2N OUT Z ON VSS sg13_hv_nmos w=1u l=0.5u
XMON ON NB VSS VSS sg13_hv_nmos w=1u l=2u
* --- hysteresis: Ih2 (XMHP1) into DA through XMH1 while Z is high; Ih1 (XMHP2, copied by
* XMHD/XMH2) out of DA through XMHQ while Z is low; each about 35 nA at tt (W/L 0.05 against
* XMPB's 10). The hysteresis is 2 Ih / gm(XM1), a device ratio to the pair's tail; it switches
* near either rail of Z, so that in a DC sweep the comparator snaps over before either inverter
* reaches its switching point.
* At DA (the ramp's side) it kicks no charge back into the threshold's 10 kOhm source. XMHQ's
* n-well at its source DA: at VDD its body effect at 3.6 V turned it off (ff, 85 C)
XMHP1 HP IB VDD VDD sg13_hv_pmos w=0.3u l=6u
XMH1 HP Z DA VSS sg13_hv_nmos w=0.4u l=0.5u
XMHP2 HD IB VDD VDD sg13_hv_pmos w=0.3u l=6u
XMHD HD HD VSS VSS sg13_hv_nmos w=0.3u l=2u
XMH2 HX HD VSS VSS sg13_hv_nmos w=0.3u l=2u
XMHQ HX Z DA DA sg13_hv_pmos w=0.4u l=0.5u
* --- power-down (ENH low, the bias block off): XMOFF holds IB at VDD, which turns every PMOS
* source off and, through XMPN, the NMOS bias NB; Y is held at VSS, Z at VDD and OUT at VSS
XMENP ENB ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
XMENN ENB ENH VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMOFF IB ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
XMYD Y ENB VSS VSS sg13_hv_nmos w=0.4u l=0.5u
XMZD Z ENH VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMOD OUT ENB VSS VSS sg13_hv_nmos w=0.4u l=0.5u
* drawn inside osc_core (layout/osc_core.tcl): its wiring comes from the extracted core
.ends comparator
