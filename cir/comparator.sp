* comparator: continuous-time threshold detector for the ramp, two gain stages ahead of an
* output stage, rail to rail at VDD.
*
* Ports: INP  the ramp (integrator output)
*        INN  the threshold, VH (upper comparator) or VL (lower comparator), gates only
*        OUT  VDD-level output: high while INP is above INN
*        IB   bias: the bias block sinks about 5 uA out of this pin
*        VDD VSS
*
* Topology ("Oscillator-Based CMOS Readout Interfaces for Gas Sensing Applications", section
* 3.1.4): a PMOS pair with NMOS diode loads (low gain, fast nodes), mirrored 1:1 into a
* push-pull stage whose node Y is loaded by a diode-connected inverter. That load holds Y at the
* switching level of the output inverter of the same ratio and makes the stage's gain finite
* (about 5) and its node fast. No node of the chain is a high-impedance integrator: a slow ramp
* passes every stage while it is linear, so the delay past the static trip point is the sum of
* the stages' time constants at every slope, and a fast ramp cuts it only a little (design
* review R3: 4 x [td(0.2 V/us) - td(2 V/us)] <= 10 ns). Two inverters restore the rails.
* Regeneration: a weak positive feedback from OUT (XMH1, XMH2) pulls about 1/80 of a load
* diode's current out of node DA while OUT is high, which favours the present decision by
* that current over the pair's gm: a hysteresis of a few tenths of a mV (budget 1.5 mV), small
* enough not to move the thresholds, enough to make each decision clean.
* Headroom: CM 0.8 .. 1.3 V; at ss_cold and 2.7 V the tail has 0.3..0.4 V at 1.3 V, so the tail
* is wide (W/L 40, Vsd near 0.15 V at 20 uA) and the pair's bulk sits at its source.
* Currents at tt: IB 5 uA, tail 20 uA, second stage 2 x 10 uA, the Y load and the first inverter
* about 10 uA each near the trip: under 70 uA (budget 100 uA).

.subckt comparator INP INN OUT IB VDD VSS
* --- bias: IB into a diode PMOS; the tail is 4 x it (20 uA)
XMPB IB IB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XMPT TAIL IB VDD VDD sg13_hv_pmos w=80u l=2u ng=8
* --- input pair: W/L 20 at 10 uA, near weak inversion (gm about 0.2 mS); 40 um2 a side for
* matching between the two comparators
XM1 DA INP TAIL TAIL sg13_hv_pmos w=20u l=2u ng=2
XM2 DB INN TAIL TAIL sg13_hv_pmos w=20u l=2u ng=2
* --- diode loads: W/L 2, strong inversion (gm about 60 uS): stage gain about 3, fast nodes
XMN1 DA DA VSS VSS sg13_hv_nmos w=2u l=1u
XMN2 DB DB VSS VSS sg13_hv_nmos w=2u l=1u
* --- second stage, 1:1 copies: DB through a PMOS mirror pushes into Y, DA pulls from Y, so Y
* rises when INP is above INN
XMN3 DC DB VSS VSS sg13_hv_nmos w=2u l=1u
XMP3 DC DC VDD VDD sg13_hv_pmos w=6u l=1u
XMP4 Y DC VDD VDD sg13_hv_pmos w=6u l=1u
XMN4 Y DA VSS VSS sg13_hv_nmos w=2u l=1u
* --- Y load: a diode-connected inverter, the first inverter's ratio at a third of its size
XMLN Y Y VSS VSS sg13_hv_nmos w=0.5u l=2u
XMLP Y Y VDD VDD sg13_hv_pmos w=1.5u l=2u
* --- output stage: the first inverter's switching level equals Y's rest level; the second
* drives the latch input
XI1N Z Y VSS VSS sg13_hv_nmos w=1.5u l=2u
XI1P Z Y VDD VDD sg13_hv_pmos w=4.5u l=2u
XI2N OUT Z VSS VSS sg13_hv_nmos w=1u l=0.5u
XI2P OUT Z VDD VDD sg13_hv_pmos w=2.5u l=0.5u
* --- hysteresis: 1/80 of XMN2's W/L (2/1 against 0.5/20), switched by OUT, out of DA
XMH1 DA OUT HX VSS sg13_hv_nmos w=0.5u l=0.5u
XMH2 HX DB VSS VSS sg13_hv_nmos w=0.5u l=20u
.ends comparator
