* dump_buf: VCM follower that holds the dump node while it takes the idle mirror output.
*
* Ports: VCM   the common-mode reference, gates only
*        FB    the follower's inverting input; tied to DUMP inside osc_core (a port so that the
*              loop can be broken in a bench)
*        DUMP  output: sources or sinks the idle mirror output, up to 25 uA
*        IB    bias: the bias block sinks about 5 uA out of this pin
*        VDD VSS
*
* Topology: two-stage Miller amplifier, PMOS input pair (CM 1.05 V) with an NMOS mirror load,
* then an NMOS common-source stage against a PMOS source of 35 uA: it sources up to 35 uA and
* sinks as much as it must. Gain about 60 dB holds DUMP within a millivolt of VCM plus the
* offset over the +-25 uA of load (offset budget 10 mV). Rz in series with Cc moves the
* right-half-plane zero into the left half plane; the load (switch junctions, mirror outputs,
* about 0.2 pF) leaves the second pole above the crossover (5 to 7 MHz with the drawn wiring),
* for PM >= 60 deg.
* Currents at tt: IB 5 uA, tail 10 uA, output stage 35 uA: 50 uA (budget 60 uA).

.subckt dump_buf VCM FB DUMP IB VDD VSS
* --- bias: IB into a diode PMOS
XMPB IB IB VDD VDD sg13_hv_pmos w=10u l=2u
* tail 10 uA (2 x)
XMPT TAIL IB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
* --- input pair, W/L 10 at 5 uA each, 20 um2 a side for an offset under a few mV
XM1 D1 FB TAIL TAIL sg13_hv_pmos w=10u l=2u
XM2 D2 VCM TAIL TAIL sg13_hv_pmos w=10u l=2u
* NMOS mirror load, diode on the FB side: FB up takes current out of the mirror, D2 rises and
* the output stage pulls DUMP down
XMN3 D1 D1 VSS VSS sg13_hv_nmos w=2u l=2u
XMN4 D2 D1 VSS VSS sg13_hv_nmos w=2u l=2u
* --- output stage: NMOS common source (W/L 14 against the load's 1: its Vgs at 35 uA sits near
* the first stage's level) and a PMOS source of 35 uA (7 x)
XMN5 DUMP D2 VSS VSS sg13_hv_nmos w=28u l=2u ng=2
XMP6 DUMP IB VDD VDD sg13_hv_pmos w=70u l=2u ng=7
* --- compensation: Cc 0.86 pF of cap_cmim (24 x 24 um) with Rz, rppd 1 um x 16 um (4.2 kOhm):
* with the drawn core's wiring on D2 (30 fF) and DUMP (73 fF) the first cut's 0.6 pF and 2.6 kOhm
* left 58.9 deg at ss_cold (dump_loop with build/wiring/dump_loop.inc); this 66 deg
XCC D2 CZ cap_cmim w=24u l=24u
XRZ CZ DUMP VSS rppd w=1u l=16u b=0
* drawn inside osc_core (layout/osc_core.tcl): its wiring comes from the extracted core
.ends dump_buf
