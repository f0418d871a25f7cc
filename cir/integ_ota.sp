* integ_ota: the integrator's amplifier, a folded cascode with a PMOS input pair.
*
* Ports: INP   non-inverting input, at VCM (1.05 V)
*        INN   inverting input, the summing node SUM (Cint from SUM to OUT closes the loop)
*        OUT   the ramp, 0.6 .. 1.6 V, into Cint and the two comparators' gates
*        IB    bias: the bias block sinks about 5 uA out of this pin
*        ENH   high = on; low turns every branch off and leaves OUT high impedance (the
*              capacitive mode, where the sensor node drives RAMP)
*        VDD VSS
*
* Topology ("Oscillator-Based CMOS Readout Interfaces for Gas Sensing Applications", section
* 3.1.3): PMOS pair (INN on the output side, so that OUT falls as INN rises) folded into NMOS
* sinks, NMOS cascodes, and a low-voltage cascode PMOS mirror on top that turns the two branches
* into one output. The cascode gates VCN and VCP come from small diode branches of the same
* bias current, so every device tracks the bias over the corners.
* Currents (x 5 uA of IB at tt): tail 60 uA, sinks 60 uA each, cascode branches 30 uA each,
* bias branches 20 uA, IB itself 5 uA: about 205 uA (budget 250 uA).
* Compensation: the loop sees the comparators' gates and the summing node through Cint at OUT,
* a few hundred fF, which would put the crossover above 1 GHz, beyond the folding poles;
* CL = 1.35 pF of cap_cmim at OUT holds the loop's crossover near 33 MHz (OTA GBW 40 MHz, PM 64 deg
* at tt in the integ_loop bench) with the folding poles (gm of the NMOS cascodes over the folding
* node, several hundred MHz) well beyond it.
* Gm sets the summing node's step at each reversal, 4 Cint / Gm of the period (design review R21):
* with the pair at W/L 40 it was 0.24 mS and the step about 190 ns at 10 kOhm; at W/L 400 the pair
* sits near weak inversion and the core's period at 10 kOhm came down from +6.4 % to +4.4 % over
* alpha R (core bench, tt, schematic).
* Slew: 60 uA / (CL + loads) is about 35 V/us (>= 10 V/us).

.subckt integ_ota INP INN OUT IB ENH VDD VSS
* --- bias: IB into a diode PMOS, copies of it set the tail and the bias branches
XMPB IB IB VDD VDD sg13_hv_pmos w=10u l=2u
* tail: 12 x the diode (60 uA); W/L 60 keeps its Vsd need near 0.2 V at 2.7 V
XMPT TAIL IB VDD VDD sg13_hv_pmos w=120u l=2u ng=12
* VBN: 10 uA into a diode NMOS; the sinks are 6 x its size (60 uA)
XMPBN NBN IB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
XMNB NBN NBN VSS VSS sg13_hv_nmos w=8u l=2u
* VCN: 5 uA into a long diode NMOS (W/L 0.5), about 1 V: leaves the sinks 0.3 V of Vds
XMPCN NCN IB VDD VDD sg13_hv_pmos w=10u l=2u
XMNCN NCN NCN VSS VSS sg13_hv_nmos w=2u l=4u
* VCP: 5 uA (a copy of XMNB at half size) out of a long diode PMOS (W/L 0.67), VDD - 1.2 V:
* leaves the top PMOS about 0.35 V of Vsd
XMNCP NCP NBN VSS VSS sg13_hv_nmos w=4u l=2u
XMPCP NCP NCP VDD VDD sg13_hv_pmos w=2u l=3u
* --- input pair: W/L 400 at 30 uA, near weak inversion for gm (IC under 1.5); 400 um2 a side, its
* gate capacitance (about 1.5 pF on SUM) is a sixth of Cint; bulk at the common source for
* headroom at VCM = 1.05 V and 2.7 V
XM1 FA INP TAIL TAIL sg13_hv_pmos w=400u l=1u ng=40
XM2 FB INN TAIL TAIL sg13_hv_pmos w=400u l=1u ng=40
* --- folding sinks, 60 uA each
XMN3 FA NBN VSS VSS sg13_hv_nmos w=48u l=2u ng=4
XMN4 FB NBN VSS VSS sg13_hv_nmos w=48u l=2u ng=4
* --- NMOS cascodes, 30 uA each: short and wide for a high folding pole
XMN5 A NCN FA VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMN6 OUT NCN FB VSS sg13_hv_nmos w=20u l=0.5u ng=2
* --- PMOS low-voltage cascode mirror, 30 uA each: gates of the lower pair at node A
XMP7 PA A VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XMP8 PB A VDD VDD sg13_hv_pmos w=40u l=2u ng=4
XMP9 A NCP PA PA sg13_hv_pmos w=20u l=0.5u ng=2
XMP10 OUT NCP PB PB sg13_hv_pmos w=20u l=0.5u ng=2
* --- off (ENH low): IB to VDD turns the tail and the bias copies off against the bias block's
* 5 uA (under 10 mV below VDD); NBN and NCN to VSS turn the sinks and the NMOS cascodes off, NCP
* and A to VDD the PMOS mirror and its cascodes: OUT sees only the off drains of XMN6 and XMP10.
* TAIL to VDD (XMOT): the pair's channels and FA, FB would float otherwise, and the gate
* capacitance of XM2 (about 1.5 pF on SUM, part of the sensor node's Cp in C mode) would depend on
* their leakage-set voltage (the C-mode period at 10 pF moved 0.3 % with the operating point)
XMENP ENB ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
XMENN ENB ENH VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMOFF IB ENH VDD VDD sg13_hv_pmos w=2u l=0.5u
XMOBN NBN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMOCN NCN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMOCP NCP ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
XMOA A ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
XMOT TAIL ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
* --- load capacitor for the phase margin: 30 x 30 um of cap_cmim, 1.35 pF
XCL OUT VSS cap_cmim w=30u l=30u
* drawn inside osc_core (layout/osc_core.tcl): its wiring comes from the extracted core
.ends integ_ota
