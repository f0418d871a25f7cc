* mode_sw: the oscillator core's capacitive-mode switches

* MODEH high: capacitive mode; low: resistive mode. LSRC, LSNK: latch_steer's ISRC and ISNK pins.
.subckt mode_sw MODEH SUM RAMP CS SUMC VCM DUMP ISRC ISNK LSRC LSNK VDD VSS
* --- MODEB = not MODEH, for the PMOS halves of the transmission gates
* (it drives 40 um of PMOS gate in the switches: 4/0.5 and 2/0.5)
XMMP MODEB MODEH VDD VDD sg13_hv_pmos w=4u l=0.5u
XMMN MODEB MODEH VSS VSS sg13_hv_nmos w=2u l=0.5u
* --- force T-switch SUM - MID - CS, on in C mode: it carries Im (2 uA), and Cint, between SUM and
* RAMP (which follows CS), takes 2 Im Ron of charge at each reversal: 4 Ron Cint of the period
* (at 100 pF, 0.15 % per kOhm), moving with the switch's Ron over supply and temperature. So the
* pair is wide: transmission gates (CS runs from 0 V, a discharged sensor, to VH), 16/0.45 each
* device in two fingers, about 0.4 kOhm the pair at ss_cold, 2.7 V (0.2 kOhm at 32/0.45: SUM
* 0.43 mV off CS at 2 uA, schematic, scratch run)
XFAN SUM MODEH MID VSS sg13_hv_nmos w=16u l=0.45u ng=2
XFAP SUM MODEB MID VDD sg13_hv_pmos w=16u l=0.45u ng=2
XFBN MID MODEH CS VSS sg13_hv_nmos w=16u l=0.45u ng=2
XFBP MID MODEB CS VDD sg13_hv_pmos w=16u l=0.45u ng=2
* R mode: MID held at DUMP (VCM, driven by dump_buf), so the open switch on SUM has no voltage
* across it and leaks nothing into SUM; the one on CS leaks from DUMP into the pad instead
XFMN MID MODEB DUMP VSS sg13_hv_nmos w=1u l=0.5u
* --- sense switch CS - RAMP, on in C mode: carries only RAMP's share of the slope (about 0.4 uA
* into 1.7 pF at 0.25 V/us: a constant lag of tens of ns) and, after each reversal, Cint's step
* back to CS; 8/0.5 each half
XSN CS MODEH RAMP VSS sg13_hv_nmos w=8u l=0.5u
XSP CS MODEB RAMP VDD sg13_hv_pmos w=8u l=0.5u
* --- SUMC: SUM in R mode, VCM in C mode; both ends near VCM in R mode, gates only on SUMC, so
* small NMOS switches (2/0.5) suffice; in C mode SUMC is held off the sensor node
XCRN SUMC MODEB SUM VSS sg13_hv_nmos w=2u l=0.5u
XCCN SUMC MODEH VCM VSS sg13_hv_nmos w=2u l=0.5u
* --- static crossbar at latch_steer's current pins: straight in R mode, crossed in C mode (the
* grounded node rises with the source current where the integrator inverted it); the nodes sit
* near VCM, or at 0..VH on the sensor's side in C mode, so NMOS 4/0.5 as the steering switches
* (under 2 kOhm, under 40 mV at 20 uA); static: no charge per reversal
XXS1 ISRC MODEB LSRC VSS sg13_hv_nmos w=4u l=0.5u
XXS2 ISNK MODEB LSNK VSS sg13_hv_nmos w=4u l=0.5u
XXC1 ISRC MODEH LSNK VSS sg13_hv_nmos w=4u l=0.5u
XXC2 ISNK MODEH LSRC VSS sg13_hv_nmos w=4u l=0.5u
* --- CS pad clamps, gate-off, as mux4's: a NMOS to VSS and a PMOS to VDD, 2/0.6 (pA leakage)
XCN CS VSS VSS VSS sg13_hv_nmos w=2u l=0.6u
XCP CS VDD VDD VDD sg13_hv_pmos w=2u l=0.6u
* drawn inside osc_core: its wiring comes from the extracted core
.ends mode_sw
