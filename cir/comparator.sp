* comparator: continuous-time threshold detector for the ramp: three linear gain stages, a
* push-pull stage and two current-limited inverters, with a hysteresis set by a current ratio to
* the input pair's tail, and a power-down.
*
* Ports: INP  the ramp (integrator output)
*        INN  the threshold, VH (upper comparator) or VL (lower comparator), gates only
*        SP SN  the second pair's inputs; unconnected in this version
*        OUT  VDD-level output: high while INP is above INN; low with ENH low
*        IB   bias: the bias block sinks about 5 uA out of this pin (nothing with the block off)
*        ENH  enable at VDD level, high = on
*        VDD VSS
*
* Delay against ramp slope. The continuous-time comparator with positive feedback follows
* "Oscillator-Based CMOS Readout Interfaces for Gas Sensing Applications", section 3.1.4; its
* section 2.2.2 counts the comparators' delay among the errors that do not calibrate out. The
* trip time is t = Vshift/slope + td(slope): Vshift acts on dV and trims out, td(slope) does not
* (design review R3). A linear stage whose time constant is short against the time the ramp
* takes through its linear range adds a constant delay; one that is not integrates, and its
* delay grows as 1/sqrt(slope). So the gain sits in stages that settle even at 2 V/us, the
* core's fastest ramp, and the one high-impedance node that must swing (Y) has a gain of about
* 440 ahead of it, so that even 0.2 V/us moves it off its rail within a few ns (lags, from a
* scratch run against the DC transfer at tt: stage 1 3.9 / 4.2 ns at 2 / 0.2 V/us, stage 3's
* output 7.4 / 7.4 ns, Y 8.8 / 10.3 ns):
*   stage 1   PMOS pair, NMOS diode loads with a cross-coupled pair at half their size (gain
*             about 10, time constant about 4 ns; the ramp takes tens of ns through this
*             stage's linear range at 2 V/us, so it settles)
*   stage 2   NMOS pair, PMOS diode loads with a cross-coupled pair at half their size (gain
*             about 11, about 2.5 ns; the ramp takes about 5 ns through it at 2 V/us)
*   stage 3   NMOS pair, plain PMOS diode loads (gain about 4, about 1 ns)
*   push-pull PMOS copies of stage 3's loads drive Y, one directly and one through an NMOS
*             mirror; Y swings rail to rail
*   Z, OUT    two inverters, L = 0.5 um, each held to a bias-set current (5 uA at tt) by a PMOS
*             source and an NMOS sink: no inverter is held at its switching point by a load,
*             and none draws more than that current, even with the input held at the trip point.
* Hysteresis. A current Ih (XMHP1, XMHP2: W/L 0.05 against XMPB's 10, about 35 nA at tt) is
* switched at DA by Z: into DA while Z is above DA + Vtn (the ramp below INN), out of DA while
* Z is below DA - Vtp (ramp above INN). The hysteresis is 2 Ih / gm(XM1) = (Ih / Itail) x
* 4 / (gm/Id of the pair): a device ratio to the pair's tail, so it holds over supply and moves
* with temperature only as the pair's gm/Id does. It switches near either rail of Z, so that
* in a DC sweep the comparator snaps over before either inverter reaches its switching point.
* At DA (the ramp's side, driven from a low impedance) and with Z's edge moving DA the way of
* the new decision, it kicks no charge back into the threshold's 10 kOhm source. XMHQ's n-well
* sits at its source DA: with the well at VDD its body effect at 3.6 V (ff, 85 C) lifted |Vtp|
* above DA's 1.15 V, XMHQ stayed off with Z at VSS and half of the hysteresis went missing.
* Both comparators, alike, take the ramp on INP (design review R8).
* Power-down (ENH low, the bias block off and every bias output carrying nothing): XMOFF holds
* IB at VDD, which turns every PMOS source off and, through XMPN, the NMOS bias NB; Y is held at
* VSS, Z at VDD and OUT at VSS.
* Headroom: CM 0.8 .. 1.3 V; at ss_cold and 2.7 V the tail has 0.3..0.4 V at 1.3 V, so the tail
* is wide (W/L 40) and the pair's bulk sits at its source.
* Currents at tt (bias block at 5.2 uA): IB 5.2, NB 1.3, stage 1 20.9, stages 2 and 3 7.6 and
* 8.0, push-pull 10.4, hysteresis 0.07 uA: about 53 uA; the inverters draw only while they switch.
* Schematic, comparator bench (both comparators, on the bias block), tt / ss_cold / ff_hot:
*   td at 2, 0.2, 0.02 V/us, upper  16.6 / 18.1 / 20.1,  21.3 / 22.3 / 24.6,  14.5 / 15.9 / 24.7 ns
*                          lower    16.9 / 18.6 / 21.9,  21.6 / 23.2 / 26.5,  14.6 / 16.4 / 16.1 ns
*   4 x [td(0.2) - td(2)] (dtd4_ns) 6.6 / 6.3 / 7.2 ns; hysteresis 0.57 / 0.53 / 0.63 mV;
*   idd_ua 63 / 37 / 94 uA; ioff_na 2.0 / 1.5 / 3.6 nA with OUT at VSS.
*   At the crossings ss -40 C 3.6 V, ss 85 C 2.7 V, ff 85 C 2.7 V, ff -40 C 3.6 V: dtd4_ns 5.9 /
*   6.2 / 6.0 / 6.3 ns, hysteresis 0.54 / 0.59 / 0.61 / 0.56 mV, idd_ua 42 / 61 / 81 / 59 uA.
*   Hysteresis at tt, 3.3 V: 0.54 / 0.57 / 0.62 mV at -40 / 27 / 85 C.
*   td at 0.002 V/us scatters by tens of ns between the two comparators and the corners: at
*   2 uV/ns it rests on the DC trip point and the transient to within a few uV, which this bench
*   does not resolve; it is printed, not judged.

.subckt comparator INP INN SP SN OUT IB ENH VDD VSS
* SP SN: unused in this stand-in (the second input pair is not built here)
* (the devices of L = 0.5 um are at least 0.4 um wide: narrower, the kit's Magic generator leaves
* Metal1 0.177 um from the gate contact, against M1.b's 0.18 um)
* --- bias: IB into a diode PMOS; NB, an NMOS bias at IB/4 for the NMOS tails and sinks
XMPB IB IB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XMPN NB IB VDD VDD sg13_hv_pmos w=5u l=2u
XMNB NB NB VSS VSS sg13_hv_nmos w=0.5u l=2u
* --- stage 1: tail 4 x IB (20 uA); pair 40 um2 a side for matching between the two
* comparators, W/L 40 for gm (0.13 mS at 10 uA)
XMPT T1 IB VDD VDD sg13_hv_pmos w=80u l=2u ng=8
XM1 DA INP T1 T1 sg13_hv_pmos w=40u l=1u ng=4
XM2 DB INN T1 T1 sg13_hv_pmos w=40u l=1u ng=4
* loads: diodes W/L 0.5 (gm about 27 uS at 7 uA) and a cross-coupled pair at half of them,
* which halves the load's conductance (gain about 10) and keeps the stage monostable
XMN1 DA DA VSS VSS sg13_hv_nmos w=1u l=2u
XMN2 DB DB VSS VSS sg13_hv_nmos w=1u l=2u
XMX1 DA DB VSS VSS sg13_hv_nmos w=0.5u l=2u
XMX2 DB DA VSS VSS sg13_hv_nmos w=0.5u l=2u
* --- stage 2: tail 8 x NB (about 8 uA); small short pair (gm about 57 uS at 4 uA); loads
* W/L 0.6 with a cross-coupled pair at half of them (gain about 11, time constant about
* 2.5 ns: still settled at 2 V/us)
XMT2 T2 NB VSS VSS sg13_hv_nmos w=4u l=2u
XM3 EA DA T2 VSS sg13_hv_nmos w=2u l=0.5u
XM4 EB DB T2 VSS sg13_hv_nmos w=2u l=0.5u
XMP3 EA EA VDD VDD sg13_hv_pmos w=0.6u l=1u
XMP4 EB EB VDD VDD sg13_hv_pmos w=0.6u l=1u
XMY3 EA EB VDD VDD sg13_hv_pmos w=0.3u l=1u
XMY4 EB EA VDD VDD sg13_hv_pmos w=0.3u l=1u
* --- stage 3: tail 8 x NB; plain diode loads W/L 0.5 (gain about 4, about 1 ns), fast
* because the ramp passes its linear range in about 1 ns at 2 V/us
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
* --- Z = not Y, L = 0.5 um, held to 1 x IB (PMOS) and 4 x NB (NMOS), about 5 uA
XMZP ZP IB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XI1P Z Y ZP VDD sg13_hv_pmos w=0.6u l=0.5u
XI1N Z Y ZN VSS sg13_hv_nmos w=0.4u l=0.5u
XMZN ZN NB VSS VSS sg13_hv_nmos w=2u l=2u
* --- OUT = not Z, L = 0.5 um, held the same way (5 uA: at 10 uA the DC sweep's peak at
* ff_hot came to 97 uA); drives the latch input or SETB's inverter
XMOP OP IB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XI2P OUT Z OP VDD sg13_hv_pmos w=2.5u l=0.5u
XI2N OUT Z ON VSS sg13_hv_nmos w=1u l=0.5u
XMON ON NB VSS VSS sg13_hv_nmos w=2u l=2u
* --- hysteresis: Ih2 (XMHP1) into DA through XMH1 while Z is high; Ih1 (XMHP2, copied by
* XMHD/XMH2) out of DA through XMHQ while Z is low; each about 35 nA at tt
XMHP1 HP IB VDD VDD sg13_hv_pmos w=0.3u l=6u
XMH1 HP Z DA VSS sg13_hv_nmos w=0.4u l=0.5u
XMHP2 HD IB VDD VDD sg13_hv_pmos w=0.3u l=6u
XMHD HD HD VSS VSS sg13_hv_nmos w=0.3u l=2u
XMH2 HX HD VSS VSS sg13_hv_nmos w=0.3u l=2u
XMHQ HX Z DA DA sg13_hv_pmos w=0.4u l=0.5u
* --- power-down: ENB = not ENH; IB to VDD, Y to VSS, Z to VDD, OUT to VSS
XMENP ENB ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
XMENN ENB ENH VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMOFF IB ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
XMYD Y ENB VSS VSS sg13_hv_nmos w=0.4u l=0.5u
XMZD Z ENH VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMOD OUT ENB VSS VSS sg13_hv_nmos w=0.4u l=0.5u
* drawn inside osc_core (layout/osc_core.tcl): its wiring comes from the extracted core
.ends comparator
