* bias: self-biased current reference for the channel, with start-up and power-down.
*
* Ports: ENH  enable at VDD level (high = on)
*        IBV IBI IBH IBL IBD  bias outputs: each sinks about 5 uA from a consumer's diode-connected
*             PMOS (V2I, integrator OTA, upper and lower comparator, dump follower); nothing with
*             ENH low
*        VDD VSS
*
* Topology: a beta multiplier in weak inversion on an rppd resistor: NMOS MN1 (diode) and MN2
* (four times wider, source through RS) under a PMOS 1:1 mirror MP3/MP4, so that
* I = n Ut ln(4) / RS in weak inversion; moderate inversion at 5 uA makes it need RS = 10.4 kOhm. The current is PTAT, which keeps the
* transconductance of weak-inversion stages about constant over temperature (gm = I/(n Ut)).
* A start-up detector (MPS, MNS, MNK) lifts node ST when no current flows and MNST then pulls the
* PMOS gate low; once the loop carries its current, MNS holds ST low and MNST is off.
* ENH low: MPOFF holds the PMOS gate at VDD, MNOFF holds the NMOS gate at VSS, and MNSE opens the
* start-up path, so the reference and every output carry nothing.
* Budget: starts from any supply ramp in <= 10 us; <= 40 uA with its outputs (2 x 5 uA in the
* core, 5 x 5 uA out, under 1 uA of start-up detector).

.subckt bias ENH IBV IBI IBH IBL IBD VDD VSS
* --- core: W/L 40 keeps the NMOS pair near weak inversion at 5 uA (IC about 1); L = 2 um for
* supply rejection
XMN1 NB NB VSS VSS sg13_hv_nmos w=80u l=2u ng=4
* four times MN1: ln(4) sets the PTAT voltage across RS
XMN2 PB NB NS VSS sg13_hv_nmos w=320u l=2u ng=16
* RS: rppd 1 um wide, 40 squares (10.4 kOhm at 260 Ohm): 5.0 uA at tt, 3.8 uA at ss_cold and
* 6.5 uA at ff_hot (schematic, scratch runs of this block with diode loads)
XRS NS VSS VSS rppd w=1u l=40u b=0
* PMOS 1:1 mirror, long for matching and supply rejection
XMP3 PB PB VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XMP4 NB PB VDD VDD sg13_hv_pmos w=20u l=4u ng=2
* --- outputs: copies of MN1, same size for 1:1
XMO1 IBV NB VSS VSS sg13_hv_nmos w=80u l=2u ng=4
XMO2 IBI NB VSS VSS sg13_hv_nmos w=80u l=2u ng=4
XMO3 IBH NB VSS VSS sg13_hv_nmos w=80u l=2u ng=4
XMO4 IBL NB VSS VSS sg13_hv_nmos w=80u l=2u ng=4
XMO5 IBD NB VSS VSS sg13_hv_nmos w=80u l=2u ng=4
* --- start-up: MPS is a weak pull-up (0.5/40, about 0.3 uA at most) on ST
XMPS ST VSS VDD VDD sg13_hv_pmos w=0.5u l=40u
* MNS: a copy of MN1 at 5 uA pulls ST down hard once the loop runs
XMNS ST NB VSS VSS sg13_hv_nmos w=80u l=2u ng=4
* MNST pulls the PMOS gate down while ST is high; MNSE opens it with ENH low
XMNST PB ST SE VSS sg13_hv_nmos w=2u l=1u
XMNSE SE ENH VSS VSS sg13_hv_nmos w=2u l=1u
* --- power-down: ENB = not ENH
XMPI ENB ENH VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNI ENB ENH VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPOFF PB ENH VDD VDD sg13_hv_pmos w=2u l=0.5u
XMNOFF NB ENB VSS VSS sg13_hv_nmos w=2u l=0.5u
* wire estimates: NB runs to the five outputs beside the consumers (about 300 um of Metal2)
Cw_nb NB VSS 40f $ wire estimate
Cw_pb PB VSS 10f $ wire estimate
.ends bias
