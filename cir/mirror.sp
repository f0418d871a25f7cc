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
* doc/design-notes.md). One PMOS output unit is ISRC;
* the other feeds a 1:1 NMOS pair built the same way, whose output is ISNK.
*
* Sizes: weak inversion at the 20 uA unit current (design review R10): PMOS W/L >= 150, NMOS
* W/L >= 70. Area sets the ratio mismatch that the period sees, the mean of the source's and the
* sink's ratio errors (design review R7, R22): sigma^2 = 0.6 sp^2 + 0.5 sn^2, sp and sn one unit's
* dVt/(n Ut) (the two PMOS outputs against the mean of ten inputs; the NMOS pair in the sink
* alone). At 1040 um2 PMOS and 2052 um2 NMOS units that was 0.47 % at ss_cold over 30 samples
* (PMOS part 0.36 %, NMOS part 0.34 %), so larger NMOS units alone could not reach 0.4 %; the
* PMOS units went to 4160 um2 and the NMOS units to 5760 um2, nearly the split that costs the
* least gate capacitance for the figure: 0.25 % at ss_cold over 30 samples; over the sign-off's
* 5 fixed-seed samples 0.28 / 0.34 / 0.24 % at tt / ss_cold / ff_hot (source 0.21 / 0.25 / 0.18 %,
* sink 0.40 / 0.48 / 0.34 %), bow 0.012 / 0.004 / 0.026 % (schematic, `mirror` bench).
* The gate nodes' capacitance grows with the area (G: twelve 4160 um2 gates; GN: two 5760 um2
* gates; 20 nA a unit at 1 MOhm): after a change from 1 kOhm to 1 MOhm ISRC settles to 1 % in
* 64 / 72 us at tt / ss_cold and ISNK in 117 / 61 us (schematic, `channel_change` bench and the same
* deck probing ISNK), within the counter's 500 us wait; at ff_hot that bench stopped with
* 'timestep too small' at node VREF (schematic, three variants of the enlarged units), not yet measured.
* Units are separate instances, never m=, so that each draws its own mismatch.
* Drawn (layout/mirror.tcl, 299 x 380 um): the PMOS units as 96 slices of four 25 um fingers in
* eight rows, the two output units' slices in the middle of every row, S and K crossed from row to
* row (common centroid), dummies at the row ends and n-ties between the rows; the NMOS pair in
* four rows of 20 um fingers, each interdigitated A B B A B A A B, p-ties between the rows.
* Extracted (signoff/mirror.toml, `mirror` bench): bow 0.0014 / 0.0022 / 0.0074 % at tt / ss_cold
* / ff_hot.
* Headroom: DRAIN sits at VDD - Vsg - Vsg(cascode), about 1.0 V at 2.7 V and 200 uA (schematic,
* tt); the pass device needs only to carry the current there, the V2I loop sets its source.
* Budget: ratio bow <= 0.15 % (10 k, 100 k against the 1 k - 1 M line), ratio mismatch
* sigma <= 0.4 %, settles in <= 50 us at 200 nA; draws I x 1.2 from VDD.

* One PMOS unit. G: mirror gate; C: cascode gate; D: output; X: the mirror device's drain.
.subckt mirror_punit G C D X VDD
* 800/5.2 = 154 W/L, 4160 um2: weak inversion at 20 uA; 25 um fingers, as drawn
XM X G VDD VDD sg13_hv_pmos w=800u l=5.2u ng=32
* cascode: 100/1, its mismatch only moves the mirror device's Vsd; in an n-well of its own tied
* to its source, which takes 0.3 V of body effect off the headroom at DRAIN and keeps its drain
* junction, whose reverse bias differs between input (DRAIN) and output (VCM), off the n-well at
* VDD: at ff_hot the output's junction and gate-induced drain leakage was 0.13 nA a unit with
* the well at VDD, 1 pA with it at the source (schematic runs of the mirror bench)
XC D C X X sg13_hv_pmos w=100u l=1u ng=4
.ends mirror_punit

* One NMOS unit, the same in mirror image.
.subckt mirror_nunit G C D X VSS
* 640/9 = 71 W/L, 5760 um2: weak inversion at 20 uA; 20 um fingers, as drawn (in four rows with
* p-ties between them: no part of the N+ over 20 um from a tie, LU.b)
XM X G VSS VSS sg13_hv_nmos w=640u l=9u ng=32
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
* drawn in layout/mirror.tcl; its wire capacitance comes from the extracted layout
.ends mirror
