* core_fixture.inc: osc_core with the mirror and the bias block, as the core benches use it. The
* deck defines the source VENS (ENH at VDD level from node enh_s) and the current source IIN (the
* sensor current VREF/R, drawn from the mirror's input node drain), then includes this file. VH
* and VL through 10 kOhm each, VCM through 1 kOhm with 1 nF; OSC drives lshift_dn on VDDD (20 fF).
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
* the supply pad's and the on-chip decoupling's capacitance (estimate): without it the 0.5 Ohm
* node vdd alone stops ss_cold's 1 MOhm run with 'timestep too small' at a comparator trip
CVDD vdd 0 100p
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
REN enh_s enh 1k
VVHS vh_s 0 1.3
RVH vh_s vh 10k
VVLS vl_s 0 0.8
RVL vl_s vl 10k
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
XMIR drain isrc isnk vdd 0 mirror
XBIAS enh ibv ibi ibh ibl ibd vdd 0 bias
* MODEH at VDD level through 1 kOhm: R mode unless the deck alters modeh to 1; CS with a 10 pF
* sensor and 5 pF at its pad (idle in R mode)
.param modeh=0
VMODEHS modeh_s 0 {modeh*vdd}
RMODEH modeh_s modeh 1k
CSNS cs 0 10p
CSPAD cs 0 5p
XDUT isrc isnk vcm vh vl cs osc ibi ibh ibl ibd enh modeh vdd 0 osc_core
XLD osc osc_d vddd vdd 0 lshift_dn
* the V2I's bias output, unused here: its consumer's diode (a 10u/2u PMOS) as load
XMPV ibv ibv vdd vdd sg13_hv_pmos w=10u l=2u
COSCD osc_d 0 20f
VHALF half 0 {vdd/2}
