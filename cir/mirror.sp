* mirror: the sensor current's 10:1 push-pull copy for the integrator.
*
* Ports: DRAIN  input; the V2I pass device's drain pulls the sensor current I into it
*               (200 uA at 1 kOhm .. 200 nA at 1 MOhm)
*        ISRC   sources I/10 out of the block (into the steering switches, near VCM)
*        ISNK   sinks I/10 into the block (from the steering switches, near VCM)
*        VDD VSS
*
* Topology: every copy is a unit of one mirror device and one cascode in series. The input is
* ten PMOS units in parallel, each a diode on the mirror device (gate = its drain, node G) under a
* diode-connected cascode (gate = DRAIN). Each output unit's cascode gate sits at DRAIN and its
* mirror gate at G, so at equal current density the output's mirror device has the same
* source-drain voltage as the input's (Vsd = Vsg) at every current: the ratio needs no cascode
* bias and stays flat over three decades. This is the aim of the regulated cascodes in
* "Oscillator-Based CMOS Readout Interfaces for Gas Sensing Applications", section 4.1.2 (mirror
* drains held at the reference diodes' voltage), reached here without amplifiers. A fixed
* cascode bias cannot do that: a cascode gate set for 20 uA a unit leaves the input cascode in
* triode at 20 nA and the input and output mirror devices 0.17 V apart in Vsd (see
* docs/design-notes.md). One PMOS output unit is ISRC;
* the other feeds a 1:1 NMOS pair built the same way, whose output is ISNK.
*
* Sizes: weak inversion at the 20 uA unit current (design review R10): PMOS W/L >= 150 and
* >= 1000 um2 a unit, NMOS W/L >= 70 and >= 2000 um2 a unit, so that a unit's ratio error
* dVt/(n Ut) is about 0.37 % (PMOS, 4.5 mV um) and 0.41 % (NMOS, 7 mV um) at 1 sigma (design
* review R7). Units are separate instances, never m=, so that each draws its own mismatch; the
* drawn mirror puts the two PMOS output units common-centroid among the ten input units.
* Headroom: DRAIN sits at VDD - Vsg - Vsg(cascode), about 1.0 V at 2.7 V and 200 uA (schematic,
* tt); the pass device needs only to carry the current there, the V2I loop sets its source.
* Budget: ratio bow <= 0.15 % (10 k, 100 k against the 1 k - 1 M line), ratio mismatch
* sigma <= 0.4 %, settles in <= 50 us at 200 nA; draws I x 1.2 from VDD.

* One PMOS unit. G: mirror gate; C: cascode gate; D: output; X: the mirror device's drain.
.subckt mirror_punit G C D X VDD
* 400/2.6 = 154 W/L, 1040 um2: weak inversion at 20 uA and 0.37 % unit mismatch; 25 um fingers
XM X G VDD VDD sg13_hv_pmos w=400u l=2.6u ng=16
* cascode: 100/1, its mismatch only moves the mirror device's Vsd; in an n-well of its own tied
* to its source, which takes 0.3 V of body effect off the headroom at DRAIN and keeps its drain
* junction, whose reverse bias differs between input (DRAIN) and output (VCM), off the n-well at
* VDD: at ff_hot the output's junction and gate-induced drain leakage was 0.13 nA a unit with
* the well at VDD, 1 pA with it at the source (schematic runs of the mirror bench)
XC D C X X sg13_hv_pmos w=100u l=1u ng=4
.ends mirror_punit

* One NMOS unit, the same in mirror image.
.subckt mirror_nunit G C D X VSS
* 380/5.4 = 70 W/L, 2052 um2: weak inversion at 20 uA and 0.41 % unit mismatch; 24 um fingers
XM X G VSS VSS sg13_hv_nmos w=380u l=5.4u ng=16
* cascode: 20/1, small: its drain junction at the output leaks into ISNK (about 40 pA at
* ff_hot, a fifth of the leakage budget referred to the input); W/L 20 keeps Vgs near 0.9 V
XC D C X VSS sg13_hv_nmos w=20u l=1u ng=2
.ends mirror_nunit

.subckt mirror DRAIN ISRC ISNK VDD VSS
* ten input units: mirror device and cascode each diode-connected (G and DRAIN)
XI0 G DRAIN DRAIN G VDD mirror_punit
XI1 G DRAIN DRAIN G VDD mirror_punit
XI2 G DRAIN DRAIN G VDD mirror_punit
XI3 G DRAIN DRAIN G VDD mirror_punit
XI4 G DRAIN DRAIN G VDD mirror_punit
XI5 G DRAIN DRAIN G VDD mirror_punit
XI6 G DRAIN DRAIN G VDD mirror_punit
XI7 G DRAIN DRAIN G VDD mirror_punit
XI8 G DRAIN DRAIN G VDD mirror_punit
XI9 G DRAIN DRAIN G VDD mirror_punit
* the two output units: I/10 each
XOS G DRAIN ISRC XS VDD mirror_punit
XOK G DRAIN NIN XK VDD mirror_punit
* NMOS 1:1 for the sink: input unit diode-connected (GN and NIN), output unit to ISNK
XNI GN NIN NIN GN VSS mirror_nunit
XNO GN NIN ISNK XN VSS mirror_nunit
* wire estimates: G and DRAIN run across the twelve-unit PMOS array (about 150 um of Metal2 each),
* GN and NIN across the NMOS pair (about 60 um)
Cw_g G VSS 20f $ wire estimate
Cw_drain DRAIN VSS 20f $ wire estimate
Cw_gn GN VSS 8f $ wire estimate
Cw_nin NIN VSS 10f $ wire estimate, including the run from the PMOS array
.ends mirror
