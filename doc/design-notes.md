# Design notes

Each design failure met while building the channel, with its cause and its fix. Figures are
schematic figures from the runs named; "scratch run" means a deck of one block run by hand at one
corner while designing, not a bench of the sign-off.

## Mirror

**A fixed cascode bias could not serve three decades of current.** The plan's mirror took cascode
gate voltages VCP and VCN from the bias block. Set for 20 uA a unit (VDD - VCP = Vsg(cascode) +
0.25 V), the input cascode of a low-voltage-cascode mirror falls into triode at 20 nA a unit, and
the input and output mirror devices then sit 0.17 V apart in source-drain voltage (scratch run,
tt): a ratio error that changes with the sensor current, which is a bow the trim cannot take out.
A self-cascode with the cascode gates on the mirror gates left the NMOS mirror devices at 16 to
45 mV of Vds and the sink ratio 6 to 20 % off (scratch run, tt). Fix: every copy is a unit of a
mirror device and a cascode in series, the input units diode-connected on both, so that each output
mirror device sees Vsd = Vsg at every current. Ratio within 10 ppm of 1 from 20 nA to 20 uA a unit
(scratch run, tt); the mirror needs no cascode bias, and the ports VCP and VCN were taken out of the
mirror and the bias block.

**The mirror leaked into its outputs at ff_hot.** With the PMOS cascodes' n-well at VDD, the output
cascode's drain junction and gate-induced drain leakage (2.5 V across it at the output, 0.5 V at
the input) added 0.13 nA to ISRC and 0.49 nA to ISNK at 20 nA a unit: a bow of 1.5 % at ff_hot in
the `mirror` bench, several times the whole leakage budget once referred to the input. Fix: each
PMOS cascode in an n-well of its own tied to its source, and the NMOS cascode cut from 100 um to
20 um: 1 pA and 40 pA (scratch run, ff_hot), bow 0.009 % at ff_hot (`mirror` bench). The same
change took about 0.3 V of body effect off the PMOS cascode and lifted DRAIN at ss_cold, 2.7 V,
200 uA from 0.72 V to about 1 V.

**Larger NMOS units alone could not bring the ratio mismatch under 0.4 % (design review R22).**
The period sees the mean of the source's and the sink's ratio errors, sigma^2 = 0.6 sp^2 +
0.5 sn^2 (sp, sn one unit's dVt/(n Ut)). With 1040 um2 PMOS and 2052 um2 NMOS units it was 0.47 %
at ss_cold over 30 samples, of which the PMOS part alone was 0.36 % and the NMOS part 0.34 %
(`mirror` bench, schematic): an NMOS pair with no mismatch at all would have left 0.36 %. Fix: the
PMOS units to 4160 um2 (800/5.2) and the NMOS units to 5760 um2 (640/9), the same W/L, near the
split that costs the least gate capacitance: 0.25 % at ss_cold over 30 samples, 0.28 / 0.34 /
0.24 % at tt / ss_cold / ff_hot over the sign-off's 5 samples (`mirror` bench, schematic; row
mirror_mismatch). The gate nodes grow with the area: after a change from 1 kOhm to 1 MOhm the
mirror settles in 51..137 us (channel_change, tt / ss_cold / ff_hot, schematic) against the
counter's 500 us.

**The drawn mirror: the kit's rules and LVS.** Failures on the way to DRC zero and an LVS match
(`signoff run signoff/mirror.toml`): vias on the generator's gates with full-length source/drain
vias broke M2.b (source/drain vias over 90 % of the finger); 100 um fingers would break LU.a, every
point of P+ within 20 um of an n-tie (25 um fingers with n-tie strips between the rows); a via
misplaced by 0.5 um left GN open (LVS: 12 nets against 11); the thick-oxide layer round a 0.3 um
tap ring broke TGO.f and the tie strips met the ring in 14 M1.b notches (ring diffusion 0.6 um,
Metal1 along the strips); the schematic's wire-estimate capacitors failed LVS as ideal elements
(taken out of cir/mirror.sp: the drawn mirror's wiring comes from its extraction).

**The NMOS pair's middle lay 42 um from a p-tie (LU.b).** The pair was one row of sixteen 80 um
fingers in a p-tap ring: the middle 44 um of every finger lay more than 20 um from the ring, three
regions of N+ at y = -131 um. The sign-off's drc passed it: the kit's deck flags an N+ region only
where no part of it comes within 20 um of a tie. Fix: the pair as four rows of sixteen 20 um
fingers (the same A B B A B A A B order in each row, the same 640/9 per device) with p-tie strips
between the rows, the farthest N+ now 10.5..11 um from a tie; `make latchup` (layout/latchup.py, in
KLayout, part of `make test`) measures LU.b part by part on both drawn blocks, and a planted fault
(the strips left out) fails it.

**With the pair redrawn, operating points failed.** The first clean-clone run with the four rows
lost the operating point in supply (tt, 3.6 V), in the model bench's core_reversals (tt, the
lower threshold at 20 uA), in cap_supply and cap_supply_10p (ss_cold) and in a trim sample: Newton
steps drove the dump follower's compensation resistor (rppd, r3_cmc) past its vmax, a singular
matrix at its inner node, then NaN everywhere. Nothing in the new netlist was wrong: in scratch
copies of core_reversals the NMOS pair's finger count alone (ng 8, 16, 20 .. 64 with the same
widths) made the op converge or fail in no order, KLU in place of SPARSE moved the failures to
other runs (a tempco sample), and gmin 1e-12, gmin and source steps, itl1 and a .nodeset of the
mirror's nodes did not help. Holding DUMP at VCM in the .ic, as the follower holds it once
settled, made the four failing core_reversals variants and the whole channel at 3.6 V converge.
Put into the shared starts (settled.inc, cap_settled.inc) it mended those rows but stopped three
capacitive-mode transients on 'timestep too small' that had run without it (cap_trim tt sample 3,
cap_mode_rc at ss_cold, cap_trim at ss_cold in a fault's copy): these runs are as sensitive as
the operating points. Fix: the .ic on DUMP only in supply, cap_supply, cap_supply_10p and
core_reversals, whose operating points need it; at tt supply read 0.192 % and the model rows
conversion_spread 0.0075 % and model_agreement 0.073 %, as before (`signoff sim`, extracted). The
mismatch samples whose operating points fail in the mux's resistors (trim, tempco) stay pending.

**The extracted mirror bowed 0.36..0.63 % under the simulator's rshunt.** Magic extracts each
finger as a device, 488 in the mirror; rshunt (1 pA/V from every node to ground, device-internal
nodes included) then drew about 1.7 nA out of the gate node G, a leakage at the input of the
20 nA units (extracted mirror, `mirror` bench, tt: bow 0.52 %, against 0.0015 % with no rshunt).
The sign-off's rshunt is needed by the 1 MOhm transients (design review R13); rshunt = 1e14 ran
the trim bench at ff_hot but lost the operating point of core_start at ss_cold. Fix: the whole
channel simulates the extracted netlist with its parallel fingers merged back into devices
(layout/merge_fingers.py, 488 devices into 12, every wiring capacitor kept): bow 0.056..0.074 %
over 5 mismatch samples at tt (`mirror` bench, extracted). signoff/mirror.toml judges the drawn
mirror's own bow with no rshunt (operating points only).

## Bias

**The beta multiplier ran at twice its current.** Sized by the weak-inversion formula
I = n Ut ln(K)/RS with an NMOS pair of W/L 5, the reference sat in strong inversion and gave about
11 uA a branch instead of 5 (scratch run, tt). Fix: W/L 40 for the pair and RS of 40 squares of
rppd: 5.2 uA at tt, 3.9 uA at ss_cold, 6.7 uA at ff_hot (scratch run with diode loads).

## V2I

**The hold never let go of the pass gate (design review R15).** The bias detector's pull-down
XMDN had its gate at VDD and sank about 10 uA against the 1 uA pull-up, so BD sat at 48..109 mV,
HOLDH stayed high and the pass gate was held at VSS at every corner: no sensor current. Fix: XMDN's
gate at VSS, so that only its leakage pulls BD down. The channel then holds the pad at VREF and
oscillates (trim bench, tt: 5.318 us at 10 kOhm; v2i_hold bench for the row).

**The slew boost rings (design review R17), first redesign.** A boost with full-level,
hysteretic comparators (trip about 87 mV, release 57 mV) and a 12 uA limit set up a slow limit
cycle when it fired: the pad lags the gate through the pass device's source pole and the
comparators take 100..300 ns to decide, so each boost overshoots past the other comparator's trip
(pad 0.08..0.33 V, gate 0..1.9 V every few us at 10 kOhm, scratch run of the hold bench, tt). On a
1 MOhm to 1 kOhm change the gate jumped 2.66 V in 20 ns (the nulling resistor of 200 kOhm cut the
output off from CC at fast times) and the sensor current peaked at 0.57..0.91 mA. The same runs
found three faults mended in that redesign: BD floating to 1.83 V at ss_cold with the bias down
(every current is fA at -40 C; an NMOS reset of BD while ENH is low), the hold letting go during
the bias block's start-up overshoot (gate slammed to 3.0 V; a delay on BD), and the boost pair in
triode over its diode loads with its wells at its source (wells at VDD). That redesign was not
kept.

**The slew boost, second redesign: proportional, with dead zones.** An auxiliary PMOS pair (8u/1u,
4.5 uA) whose two drain currents are each set against a fixed sink; only the excess over the sink
is mirrored into the Miller node (20x rising, 16x falling). The boost is zero inside a dead zone
(about 12..20 mV rising, 80 mV falling) and grows smoothly beyond it: no decision delay, no
hysteresis, no limit cycle. RZ is 10 kOhm, so a boost current steps the gate by at most 0.2 V.
The shorted-pad detector is a separate small pair comparing SENSE with VSS (trip near
n Ut ln 2). Figures (schematic, v2i benches, tt / ss_cold / ff_hot): pad error 0.047 / 0.028 /
0.291 mV, PM 69.1 / 73.8 / 63.4 deg, slew 1.78 / 1.10 / 2.44 V/us (the slower way), shorted pad
0.27 / 0.16 / 0.38 mA, peak current after a 1 MOhm to 1 kOhm change 0.198 / 0.198 / 0.199 mA.
Failures met on the way, each in a scratch run of the v2i benches:
- a short detector taken from the boost pair's excess current at about 125 mV of error left a
  1 kOhm pad clamped at 74 mV (74 uA) at ss_cold, since the saturated pair's trip moves with
  process and temperature: a separate pair against VSS;
- while clamped, the rising boost pulled the Miller node to VSS, and on release the gate jumped
  0.78 V in 20 ns (0.368 mA peak, ss_cold): a follower holds the node at M6's gate voltage for
  5 uA while the clamp acts (anti-windup);
- a dead zone of 37 mV cut the rising slew to 0.49 V/us (tt): sink at 1.13x of the balanced
  current, 20x mirror;
- a detector at n Ut ln 4 (about 60 mV at ss_cold) held a 1 kOhm pad clamped for 330 ns after a
  change: width ratio 2;
- after a boost, the falling mirror's diode node crept back to VDD on its own subthreshold
  current and fed the Miller node a current dying as 1/t: 0.51 mV of pad error 90 us later
  (v2i_hold, tt): a 0.25 uA pull-up on that node (0.047 mV).
Open: the rising dead zone (12 mV at ss_cold) is close to the pair's mismatch: one of 30 samples
ran with the boost on at rest (+4.19 mV, v2i_offset at ss_cold; sigma 0.91 mV, row met). A sink
at 1.25x removed the outlier but cut the rising slew to 0.99 V/us and stopped the operating point
at 1 kOhm, ss_cold. The loop crosses at 16..22 kHz, below the plan's 25..35 kHz; the phase margin
row holds.

## Oscillator core

**The core started with Cint charged to the supply (design review R16).** With ENH low the
unbiased integrator let leakage lift RAMP to VDD while the sink held SUM near VSS; at EN the ramp
was kicked to 4.06 V (tt) and 4.44 V (ff_hot, the integrator's node PB at 4.25 V with VDD at 3.6 V,
supply peak 3.34 mA), the first period at 10 kOhm ran 281 % long and the first gap at 1 MOhm was
2.0 ms, at the counter's watchdog (core_start bench, tt, on a copy holding the old core). Fix: a
transmission gate shorts Cint and the latch is held reset until RUN rises, which a small copy of
the integrator's bias current charging 0.29 pF lifts about 2 us after the bias is up. core_start:
highest ramp 1.32..1.35 V, first period within 0.001 % of the settled one, first OSC edge at
1 MOhm 108..151 us after EN (tt, ss_cold, ff_hot).

**The integrator's Gm was a third of its design value (design review R20, R21).** The input pair
at W/L 40 ran at IC about 15: Gm about 0.24 mS, the summing node's step 4 Cint/Gm about 190 ns of
the period at 10 kOhm, GBW 22.6 MHz and gain 60.6 dB (integ_loop bench, tt). Fix: the pair at
W/L 400 near weak inversion: GBW 40.5 MHz, gain 67.2 dB, PM 64 deg (integ_loop, tt) and the core's
period at 10 kOhm +4.4 % over alpha R instead of +6.4 % (core bench, tt). The rest of the offset
is the comparator chain (about 94 ns, design review R12) and the latch and steering delays.

**The first-cut comparator's static trip moved with the corner:** +24.1 mV over VH at ss_cold,
+3.7 mV at tt, -9.0 mV at ff_hot (comparator bench, the first cut). Both thresholds moved alike, so
dV stayed 0.5009..0.5011 V; the bench's DC window is +-80 mV so that it finds the trip at every
corner. The redesigned comparator trips +0.43 / +0.36 / +0.46 mV over VH and -0.16 / -0.18 /
-0.17 mV under VL at tt / ss_cold / ff_hot (the model bench's comparator runs, schematic).

**The core drew 98 uA (tt) and 320 uA (ff_hot) with ENH low.** Each comparator's diode-inverter
load held node Y at mid-supply with no bias, so the Y load and the first inverter conducted
(scratch operating point). Fix: the redesigned comparator has an ENH input that pulls its bias pin
to VDD (every source off, the NMOS bias too) and holds Y at VSS, Z at VDD and OUT at VSS: the core
draws 0.023 uA (tt) and 0.038 uA (ff_hot) with ENH low (scratch run, no sensor current); row
comparator_powerdown.

**The comparator's delay moved with the ramp (design review R12, R18, R19).** The first cut's node
Z, the first output inverter (L = 2 um) held at its switching point by a diode-inverter load,
integrated the slow ramp: 4 x [td(0.2) - td(2)] = 49..57 ns against 10, the core's own trim error
+0.81 % at 10 kOhm (tt), each comparator 90..187 uA, and a hysteresis of 0.78..1.71 mV that moved
with temperature and supply. Attempts, each a scratch run of the comparator bench at tt unless
named:
1. three PMOS-pair stages, the last with an NMOS mirror load into the inverters, hysteresis from
   OUT: 36.8 ns, 1.7 mV, 192 uA; the mirror-load node rose only to its tail (about 1.75 V), so the
   first inverter stayed half on.
2. a push-pull node Y, feedback from Y through a 0.5u/20u sink gated by DB: no hysteresis (the
   loop gain under 1), and td at 0.2 V/us came out at -1.8 ns from the devices' charge kick.
3. the same with a 0.3u/50u sink: the output oscillated round the trip at 0.2 V/us (td 13.7 and
   40.2 ns): the long device's gate capacitance on DB and the switch's overlap kicked DA and DB
   the wrong way.
4. a ratio current switched by Y: 20.6 ns; a lag analysis against the DC transfer showed stages 1
   and 2 lagging 2..4 ns and Y integrating (1.8 ns at 2 V/us against 4.4 ns at 0.2 V/us).
5. NMOS second and third stages: 13 ns; with boosted loads 7.8 ns at tt but 9.2 ns and 97 uA at
   ff_hot; with the second stage cut to 5 uA it no longer settled at 2 V/us (11.4 ns).
6. hysteresis from Y: two-sided, the DC trip sat where Y is about 0.7 V but OUT switched at 1.4 V
   (10.2 ns at ff_hot); one-sided, the falling sweep crossed the inverter's switching point
   (98 uA at ff_hot).
7. a current-limited Z with the hysteresis injected at DB: rang at ff_hot at 0.2 V/us (up to
   36 ns): charge on DB kicked INN through the pair's Cgd and the threshold's 10 kOhm (INN moved
   5 mV). Injected at DA instead, gated by Z.
8. the hysteresis switch XMHQ with its well at VDD: body effect turned it off at 3.6 V (0.64 mV
   at 3.6 V against 1.26 mV at 2.7 V, ff, 85 C); its well tied to DA.
9. Z and OUT at 10 uA with a 0.4 boost in stage 1: 10.6 ns at ff_hot, 94..98 uA; with a 0.5
   boost, smaller Z devices and Z and OUT held to 5 uA the bench meets every row.
Fix (the present cut): three linear stages (gain about 440 ahead of Y), each settled even at
2 V/us, so that Y is the only node that integrates and it is driven hard; two current-limited
inverters; a hysteresis current of IB/67 switched at DA, h = 2 Ih / gm of the pair, a ratio to the
pair's tail. Comparator bench, schematic, tt / ss_cold / ff_hot: dtd4 6.62 / 6.30 / 7.17 ns,
hysteresis 0.57 / 0.53 / 0.63 mV (0.54..0.62 mV from -40 to 85 C at tt), 63 / 37 / 94 uA, 2.0 /
1.5 / 3.6 nA with ENH low; at the four PVT crossings 5.89..6.26 ns and 0.54..0.61 mV. The core's
own trim error (scratch deck on the core fixture, ideal sensor current, schematic) at 10 kOhm
+0.076 / -0.085 / +0.148 %, at 100 kOhm +0.046 / +0.011 / +0.096 %. td at 0.002 V/us is not
resolved by the bench (2..33 ns between the comparators and corners: at 2 uV/ns it depends on
matching the DC trip and the transient within a few uV); the model must not take it from there.

**The core's period stays over alpha R + 3 % at tt (design review R21).** T - alpha R =
2 (td_H + td_L) + 4 Cint/Gm + the latch and steering delays: at 10 kOhm, tt, the core's offset is
194 ns (+3.87 %, schematic), of which the comparators are about 73 ns (2 x (18.1 + 18.6) ns at
0.2 V/us). Attempts on core_period: the first cut +6.38 %; the integrator's Gm raised (pair at
W/L 400) +4.37 %; the comparator redesigned +3.87 % (schematic) and the figure of the drawn core
below. The rest is the summing node's step and the latch; it trims out as a constant time (its
change with the ramp is in the trim row), and the row stays pending with its best figure.

**Where the drawn core's 232 ns go (10 kOhm, tt, extracted).** A copy of the core bench deck
(the extracted core of `signoff sim signoff/osc_core.toml core`) with the ramp, SUM, the upper
comparator's inner nodes and the switch phases saved at a 0.1..1 ns step, read at a reversal in
the settled run: the ramp passes VH at 0; the comparator's first stage (DA - DB) crosses at 8.5 ns,
Y at about 17 ns, Z (the inverter held to 5 uA) at 25 ns and OUT at 27 ns; P1 rises at 29 ns and
P0 falls at 32 ns (the make-before-break overlap); the summing node then moves from VCM - 4.0 mV to
VCM + 4.8 mV, an 8.84 mV step (Gm = 4 uA / 8.84 mV = 0.45 mS, the pair at gm/Id of 15 /V, in
moderate inversion), which the ramp carries; the ramp is back at VH 100 ns after it passed it. Per
period: the comparators and the switching 2 x 2 x 30 ns = 120 ns, the step 2 x 44 ns = 88 ns, the
rest (the switches' charge spike, the overlap) about 24 ns. Meeting +-3 % (150 ns) takes about
80 ns out of these. The integrator's pair at twice the width or at L = 0.5 um would reach gm/Id of
about 19 /V and save about 18 ns (estimated from the inversion level, not simulated), and doubling
its current breaks the OTA's 250 uA budget; the comparator's
inverters at 10 uA broke its 100 uA row at ff_hot (above). What would reach it is a change of
topology: a comparator that also senses SUM against VCM (a second input pair in its first stage,
so that it compares the voltage across Cint, which has no step) and output inverters that are not
current-limited once the linear stages have made the edge fast. The row stays pending with its
best figure, +4.64 %.

**The drawn core: the kit's rules.** Failures on the way to DRC zero and an LVS match
(`signoff run signoff/osc_core.toml`): one 81.65 x 81.65 um MIM for Cint broke MIM.g (at most
5625 um2 a MIM: Cint is two MIMs of 81.65 x 40.825 um in parallel, 163 um more perimeter); gate
contacts on one side with the generator's default guard distance broke pSD.i1 and pSD.j1 (0.22 um
against 0.4); the generator's small Metal2 pieces at l = 0.5 um broke M2.d (Metal2 extensions);
tracks of one-terminal nets broke M4.d and gate straps sat 0.205 um from wide gate contacts (M2.b);
Magic's `cellname list self` names the selected cell, not the edited one, so paint and labels
landed in lay_integ and LVS found ports with no label in the top cell (the edit cell is tracked by
name); the schematics' wire-estimate capacitors failed LVS as ideal elements (taken out of the
core's subcircuits: the drawn core's wiring comes from its extraction, and the comparator,
integ_loop and dump_loop benches now simulate those leaf subcircuits with no wiring).

**The first wiring of the core added 5.6 % to its period.** Metal3 spines in a corridor beside
the rows, devices bottom-aligned and 1.2..2 um apart gave the comparators' DA and DB 70..89 fF, Y
55 fF and CH, Q, SETB and RUN about 200 fF: core_period +10.0 % extracted against +4.4 %
schematic (core bench, tt). Each step and the figure after it: Metal5 spines beside each net's
terminals +7.25 %; the comparator's rows regrouped so that DA, DB, Y and Z stay short +6.47 %; the
nets that set delays on the lowest tracks +6.32 %; devices top-aligned in their rows +5.79 %;
NMOS abutted and PMOS sharing one n-well +5.25 %; Cint's pins beside the integrator and RAMP's
track off SUM's +5.22 %. Of what the drawn wiring still adds (extracted, tt, copies of the
extracted netlist with groups of capacitors taken out): +3.98 % with no wiring at all, the
comparators' Y and Z 0.72 %, CH, CL and SETB 0.35 %, the latch nodes 0.11 %; SUM to the pair's
tail (68 fF, the 40 gate fingers' own fringe) about 0.5 %.

**The redesigned comparator lost its speed to the drawn core's wiring.** Drawn as the first cut
was, the new comparator's nodes carried 10..30 times the few fF it was sized with (DA, DB 33 fF,
EA, EB 21 fF, Y 20 fF, Z 29 fF, CL 37.5 fF, SETB 36 fF): core_period +6.79 % extracted against
+3.60 % schematic (core bench, tt), and function_tt +6.8 % (top bench, tt, extracted), over its
+-5 %. Copies of the extracted netlist with groups of wiring capacitors taken out (core bench, tt):
without the output path's (Y, Z, ZP, ZN, OP, ON, CH, CL, SETB) +4.54 %, without the linear
stages' +5.27 %, without the latch's or the integrator's +6.64 % each. Two circuit attempts, on the
drawn core: the inverters' current limits from 5 to 10 uA, +5.58 % but 105 uA at ff_hot (row
comparator_current, 100 uA); OUT's alone to 10 uA, +6.16 % at 99 uA. Neither kept. Fix: the
comparator redrawn with each stage's devices in one row (only DA, DB, T1, Y, HP and HX cross
rows), nets that rise with INP on neighbouring tracks and those that fall on others with an empty
track between the groups (every stage inverts: opposite neighbours couple twice), a 0.5 um track
pitch, SETB's inverter over the upper comparator's output, the latch's rows reversed: DA 25, DB 17,
EA 10, EB 13, Y 8.7, Z 14.4, CH 10.8, CL 12.3, SETB 18.9 fF, and core_period +6.79 -> +5.38 ->
+5.28 -> +5.03 -> +4.98 -> +4.84 -> +4.76 -> +4.72 -> +4.64 % over the successive steps
(`signoff run signoff/osc_core.toml`, extracted, tt). Tried and not kept (judged on the
extraction): the hysteresis switches beside the second pair or in the first row (Z 14 -> 22..24 fF),
the current sources in the bottom row (Y +3.7 fF, NB +7 fF), a track pitch of 0.8 um (longer
stubs) or 0.45 um (no change).

**The dump follower's margin with its drawn wiring (design review R24).** The leaf benches of the
drawn core's blocks had simulated their schematics with no wiring. `make wiring` (layout/wiring.py)
now carries the extracted core's capacitors on each block's nets onto the bench's copy of the block
(build/wiring/BENCH.inc). With the drawn follower's wiring (D2 30 fF, DUMP 73 fF, from the extraction
of the core as drawn before the two-stage comparator) dump_loop read 71.3 / 58.9 / 73.2 deg at tt /
ss_cold / ff_hot (schematic of dump_buf with the wiring), under the 60 deg row at ss_cold; it had read
62.0 deg there with a 12 fF estimate. Fix: Cc from 0.6 to 0.86 pF and Rz from 2.6 to 4.2 kOhm
(tried, ss_cold: 0.73 pF with 2.6 kOhm 61.2 deg; 0.6 pF with 3.6 kOhm 60.9; 0.86 pF with 3.1 kOhm
64.0; 1.0 pF with 3.6 kOhm 66.6): 77.8 / 66.1 / 79.6 deg, crossover 6.2 / 5.2 / 7.3 MHz.

## Layout

**The drawn core's floorplan left most of its box empty.** As first drawn the core stacked four
rows (integrator and Cint; comparators and latch; the small devices; the dump follower and CBD),
179.1 x 316.1 um, 56,610 um2 (`signoff run signoff/osc_core.toml`), of which the blocks and
devices cover about 32,000 um2: the follower's row alone added 74 um of height for 46 um of
width. Fix: the follower in the bottom row beside Cint (its 74 um under the integrator's 112 um),
CBD with the small devices: 202.2 x 243.4 um, 49,215 um2, DRC 0, LVS match, core_period +4.72 %
against +4.64 % (same run, extracted, tt). The 21 um to the right of the latch in the
comparators' row, 82 um high, is kept for the mode switches: a stand-in cell of 21 switches and
inverters in four rows, 19 x 48 um, drawn there in a scratch copy, came to 49,943 um2 with DRC 0
and LVS match.

**The mode switches and the start-state changes, drawn.** With the capacitive mode's netlists
(cir/mode_sw.sp, integ_ota's enable, osc_core's CS and MODEH, the detector on IBD, the mode-change
clear of CBD) and the stand-in comparator (its SP and SN on no device: no pin), the mode switches
are one cell beside the latch (crossbar and the clamp's NMOS; the force, sense and SUMC NMOS; the
PMOS halves and the clamp's PMOS: 18.0 x 46.5 um), the integrator's seven enable devices at the
ends of its NMOS and PMOS bias rows, and the 20 new small devices and two 8 x 8 um MIMs of the
start state in the small devices' row, on either side of the SETB inverter (the mode detector's
8 um NMOS on the left, where the row had room): 203.5 x 257.2 um, 52,339 um2, DRC 0, LVS match,
core_period +4.61 % (`signoff run signoff/osc_core.toml`, extracted, tt; the core bench's run
175 s with the machine shared). The wiring moved RAMP from 203 to 253 fF and SUM from 179 to
207 fF (RAMP and SUM now reach the mode cell at the row's right end; CS 48 fF, LSRC and LSNK
35..37 fF).

**The comparator's second pair did not fit the comparators' row.** The comparator with its SP/SN
pair on a tail of its own (a draft of it with 40 um pairs at first, in a scratch copy; then the
committed netlist) is drawn as one cell for both comparators, each pair common-centroid in two rows
(d A A B B d over d B B A A d) and the two pairs side by side in the same two rows, so that their
drains' tracks stay in one channel. Attempts, each a whole `signoff run signoff/osc_core.toml` on
the scratch copy (DRC 0 and LVS match in every one; core_period extracted, tt):
1. the sense pair's rows beside the input pair's, the rest as before: the comparator 79.7 um wide,
   the comparators' row 224 um, 58,497 um2 (over 55,624 um2, the bound this redrawing keeps under);
2. the sense pair in two rows of its own under the input pair: 59,474 um2;
3. as 1, the mode cell in the bottom row beside a narrower follower (its Cc in a row of its own):
   54,475 um2, core_period +3.97 %, but ISRC, ISNK and DUMP 25..36 fF more than with the mode
   cell beside the latch;
4. as 1, the hysteresis bias moved to the tails' row and stage 2 beside stage 1's loads, which
   brings the comparator back to 67.8 um and the mode cell back beside the latch: 53,357 um2,
   core_period +3.56 % (DA and EA 5..7 fF more than in 3, the steering nets far less);
5. as 4, the mode cell's crossbar in its top row: +3.54 % (kept, with the stand-in comparator too);
6. as 5, Z's and OUT's current sources beside their inverters (ZP, OP, ON 8..10 fF less, but Y
   5 fF and Z 2 fF more): +3.85 %, not kept.
On the draft, wiring groups taken out of a copy of the extracted core (core bench, tt, extracted
mirror): none +3.54 %, the output path's (Y, Z, ZP, ZN, OP, ON, CH, CL, SETB) +2.54 %, the linear
stages' +2.95 %, the latch's, steering and mode nets' +3.47 %; the draft's schematic core +2.50 %.
With the committed comparator (20 um pairs at L = 0.5 um) drawn as 5: 203.5 x 252.2 um,
51,322 um2, DRC 0, LVS match, core_period +3.35 % (`signoff run signoff/osc_core.toml`,
extracted, tt, 136 s with the machine shared).

**The comparators' outputs carried the drawn core's delay.** With the committed comparator drawn
(51,322 um2) core_period read +3.35 % extracted against +2.50 % for the draft's schematic core;
wiring groups taken out of a copy of its extraction (core bench, tt, `signoff sim` on a copy of
signoff/jujora.toml, extracted mirror): the output path's (Y, Z, ZP, ZN, OP, ON, CH, CL, SETB)
+2.33 %, the linear stages' +2.79 %, Y and Z alone +2.62 %, CH, CL and SETB alone +2.46 %: OUT is
held to IB/2, so every fF on CH and CL is a slower edge, and Y is the one node that integrates.
Fix, each step a whole `signoff run signoff/osc_core.toml` (extracted, tt; DRC 0, LVS match):
1. SETB's inverter from the row above into the comparators' row, between them, beside the upper
   comparator's OUT: CH 14.0 -> 9.5 fF, SETB 22.6 -> 17.9 fF, +3.16 %, 52,302 um2;
2. Z's inverter's Y side next to the push-pull: XMP7 and XMN7 moved from stage 3's row into the
   top row between XMYD and Z's inverter (FA and DC, driven by diodes, cross rows instead), XMENP
   and XMPN down a row to keep the width: Y 9.6 -> 6.9 fF, +2.93 %, 52,469 um2;
3. the hysteresis sources beside the tails' bias, right under XMH1 (HP 19.3 -> 12.4 fF): +2.918 %.
Tried and not kept: Z's and OUT's current sources next to their inverters (+3.85 % on the draft,
Y longer), the hysteresis switches at the top row's right end (+3.31 %: DA, HP, HX and Z longer)
or between Z's inverter and XMZD (+2.947 % against +2.918 %: DA, HP and HX longer, Z no shorter).
The drawn core now: 208.4 x 251.8 um, 52,469 um2, DRC 0, LVS match (`signoff run
signoff/osc_core.toml`, 148 s for the core bench with another run beside it), core_period
+2.918 % (extracted, tt); `signoff sim signoff/jujora.toml core --corner tt` (extracted core and
mirror) +2.917 %. `make wiring` from this extraction: comparator's inner nets TS 36.8, DA 34.3,
T1 33.7, NB 33.1, DB 26.2, ZP 25.1 fF; the integrator's TAIL 255.4, FB 84.8, FA 82.1, NBN 68.5,
A 65.0, NCP 41.4 fF; the follower's D2 31.0, DUMP 79.1 fF (dump_loop at ss_cold 65.4 deg,
integ_loop at tt 63.8 deg and 65.5 dB before its bench took the wiring, `signoff sim`). With
core_period met, its two rows left signoff/pending; the comparator and integ_loop benches now
include the drawn wiring as dump_loop does (the comparator's figures with it: section
Comparator).

## Comparator

**The comparator was not the two-stage comparator that the specification names (design review
R31), and the core's period carried the summing node's step (R21).** The comparator now has a
second PMOS pair, SP and SN, summed into its first stage on a tail of its own, with OUT high while
(INP - INN) > (SN - SP); in osc_core SP is on VCM and SN on SUM, so that each comparator compares
the voltage across Cint, which has no step, with its threshold's distance from VCM. Every design
below was judged by the comparator bench with a wire estimate of 20 fF on each inner node of both
comparators (benches/comparator_wire.inc; `--at cw=0` runs the bench without it), schematic: the
attempts by scratch copies of the block and the bench (`signoff sim` of a scratch configuration
under build/), the present cut by `signoff sim signoff/jujora.toml comparator` on its commit. Three
two-stage designs, each with a first stage of the two pairs into NMOS diode loads and a
cross-coupled pair at half of them:
1. a second stage of an NMOS pair whose PMOS diode loads carry a cross-coupled pair 1.2 times
   their size (bistable: the hysteresis and the snap), its currents mirrored onto Y as in a
   current-mirror OTA, and two inverters of full strength: dtd4 78.95 ns with the wire estimate
   (49.3 ns without), the upper comparator's td 22.9 / 42.7 / 91.4 / 207 ns at 2 / 0.2 / 0.02 /
   0.002 V/us, hysteresis 0.75 mV, 45 uA (tt). td grows about twice a decade of slope, near the
   slope^(-1/3) of a slow passage through a fold. Near its fold the latch regenerates with a time
   constant C / ((beta - 1) gm), and beta - 1 is what sets the hysteresis, which the 1.5 mV row
   holds small: by that scaling about 16 ns here, where 10 ns of dtd4 needs about 1.5 ns.
2. the same with a wide second stage in weak inversion at twice the current and beta 1.4: 57.95 ns,
   hysteresis 3.78 mV, 336 uA (its output mirrors far too large) at tt: a faster snap bought with
   a hysteresis over the row, and still six times the delay row.
3. two linear stages (the second an NMOS pair with cross-coupled PMOS loads) into the push-pull
   node Y, the hysteresis current switched at DA by Z, current-limited inverters: 41.5 ns (tt):
   with a gain of about 110 ahead of it, Y integrates the slow ramp.
None met the delay row, so the comparator stays three linear stages, the second pair on a tail of
its own, and the two-stage comparator of the specification stays open. The second pair takes half
of the first stage's current (each tail 2 x IB, the total as before), which lowers each pair's
gain, and the wire estimate slows every node. Steps on the three-stage comparator with the second
pair (dtd4 at tt / ss_cold / ff_hot where run; '-' not run):
- the stages as before, each tail 2 x IB: 11.83 / 12.26 / - ns, hysteresis 0.92 mV, 65 uA (tt);
- the first stage's cross-coupled pair from 0.5 to 0.65 of its diodes and Z's NMOS twice its
  PMOS: 8.98 / - / 11.50 ns (93.5 uA at ff_hot); at ss_cold the lower comparator's OUT did not
  switch within the 2 V/us run's 50 ns after its trip (the run is now 100 ns past it);
- the second stage's cross-coupled pair at 0.4 of its diodes: - / - / 10.80 ns (at 0.67 about
  15 ns in the scratch lag deck, and with a pair three times wider 16.7 ns: the stage no longer
  settled at 2 V/us);
- Z's current limit from IB to 2 x IB and OUT's from IB to IB/2: 6.93 / 11.87 / 9.67 ns, 96.5 uA
  at ff_hot (Z's crossing is where the slow ramp's delay grows; at 1.5 x IB 10.15 ns at ff_hot);
- the four input devices from 40u/1u to 20u/0.5u (smaller drains on DA and DB): - / 10.47 /
  10.01 ns;
- the second stage's cross-coupled pair at a third of its diodes: 6.27 / 6.24 / 11.43 ns (stage 2
  now settles at ss_cold; less gain ahead of Y at ff_hot);
- the first stage's cross-coupled pair at 0.72 of its diodes: the present cut, below.
Tried and not kept (ff_hot unless named): a cross-coupled pair in the third stage (3.9 ns more
change of the upper comparator's delay with the slope, scratch lag deck), the third stage's pair
three times wider (slower stage 2), the push-pull at twice its ratio (tt 9.74 ns, +6.4 uA), the output
mirrors at L = 0.5 um (12.17 ns at ss_cold), Z's NMOS at three times its PMOS (10.45 ns), the
second stage's loads at L = 0.5 um (11.43 ns at ss_cold), the first stage's tails at 1.5 x IB with
the second stage at 1.5 times its current (11.28 ns).

The present cut (comparator bench with the wire estimate, schematic, tt / ss_cold / ff_hot): dtd4
8.45 / 8.58 / 9.78 ns; hysteresis 0.91 / 0.86 / 0.97 mV; 67.0 / 38.6 / 96.5 uA; 3.0 / 2.2 /
4.8 nA with ENH low. td at 2 / 0.2 / 0.02 / 0.002 V/us at tt: upper 29.7 / 31.1 / 37.6 / 15.2 ns,
lower 35.5 / 33.4 / 44.6 / 65.1 ns (td at 0.002 V/us is not resolved by the bench, as before).
The delay row's margin is small at ff_hot, and the current row's there (96.5 of 100 uA).
Without the wire estimate (`--at cw=0`): dtd4 6.48 / 3.79 / 8.05 ns, the upper comparator's td at
2 V/us 20.8 / 25.6 / 18.0 ns.
At tt with the estimate: hysteresis 0.88 / 0.91 / 0.96 mV at -40 / 27 / 85 C and 0.89 / 0.92 mV at
2.7 / 3.6 V (a move of 0.08 mV over temperature and 0.03 mV over supply, against the plan's
0.25 mV); dtd4 7.08 / 8.25 ns at -40 / 85 C and 10.55 / 7.41 ns at 2.7 / 3.6 V: at tt and 2.7 V,
not a corner of the rows, the lower comparator's delay at 2 V/us is 2.6 ns longer than at
0.2 V/us, 0.55 ns over the row's bound. At the four crossings of the specification's ranges
(benches/crossings.toml, with the estimate) ss -40 C 3.6 V, ss 85 C 2.7 V, ff 85 C 2.7 V,
ff -40 C 3.6 V: dtd4 7.14 / 7.28 / 8.45 / 7.25 ns, hysteresis 0.88 / 0.93 / 0.95 / 0.90 mV,
45.4 / 64.9 / 86.3 / 60.2 uA.

**The comparator bench reached some sweep points only through ngspice's transient fallback
(design review R38).** Where a downward DC sweep passes the comparator's snap, Newton from the
point before did not converge within ngspice's 50 iterations a sweep point (itl2), and gmin and
source stepping failed too: the bench on the present cut, each sweep from a fresh operating point
but with the default itl2, took 6 points at tt and 26 at ss_cold from the fallback (15 at
ss_cold with the bench's former control section, the same sweeps without reset and .nodeset).
Fix: each sweep and transient starts from a fresh operating point (reset) with the hysteresis
state of its start as .nodeset, and itl2 = 1000: no fallback at tt, ss_cold or ff_hot, with the
same figures (at ss_cold itl2 = 400 left 7 points, and 2 without the .nodeset). With itl2 = 2000 and 100 gmin and source
steps the lower comparator's downward sweep stayed on its first branch and never tripped (a
scratch deck of that sweep, ss_cold), so gmin and source steps are left at ngspice's defaults.

**The core's period with the summed pair (design review R21).** The core bench on the schematic
core and mirror (a scratch configuration without their layouts, tt): period 5.1113 us, +2.23 %
over alpha R (T - alpha R = 111 ns), against +3.60 % with the comparator before (schematic);
+2.23 % too with the mirror extracted (a clean-clone build's extraction); the drawn core's figure
comes with its layout. At ss_cold and ff_hot, for information: +12.6 and -7.97 % (Cint at its wcs
and bcs corners). integ_loop with the comparators' SN on SUM: phase
margin 63.2 / 64.4 / 61.8 deg, gain 65.4 / 66.6 / 64.3 dB at tt / ss_cold / ff_hot (schematic, no
wiring; the README's sign-off run read 63.5 / 64.4 / 62.3 deg and 65.4 / 65.6 / 64.3 dB before).
The model bench (scratch configuration: the schematic core with this comparator, the extracted
mirror of a clean-clone build, everything else schematic), tt / ss_cold / ff_hot: model_agreement
0.104 / 0.063 / 0.091 %, conversion_spread 0.0075 / 0.0067 / 0.0081 % (0.0043 / 0.0038 / 0.0045 %
in the README's run: the comparators' share at tt is 0.0073 % against 0.0039 % in a clean-clone
run's model bench, from the input pairs at a quarter of their area, whose flicker noise doubles,
and the second pair). Its comparator deck's AC point at ff_hot came only from ngspice's transient
fallback, which the model bench refuses outside the sweeps: the deck now sets the comparators'
state (the upper below its trips, the lower above) as .nodeset. With the mirror's schematic as
well, the model's 1 MOhm reversal run at ss_cold stopped with 'timestep too small' at the mirror's
input node, 5 us after the upper trip; the sign-off simulates the extracted mirror.

**With the drawn core's wiring the comparator's delay falls with the ramp's slope.** Once the
comparator bench took the extracted core's capacitors (build/wiring/comparator.inc, 7..37 fF on
the inner nets, coupling between them kept) in place of the 20 fF estimate, td at 2 V/us came out
4..7 ns longer than at 0.2 V/us: comparator_delay_slope 15.28 ns at tt on the first drawing of
the two-pair comparator, and 19.68 / 15.30 / 28.03 ns at tt / ss_cold / ff_hot on the final one
(whose shorter CH, SETB, Y and HP took core_period from +3.35 to +2.92 %); hysteresis
0.91 / 0.86 / 0.97 mV, 67.0 / 38.6 / 96.5 uA, 3.5 / 2.5 / 5.3 nA off (`signoff sim`, tt, ss_cold,
ff_hot, blocks from schematics with the drawn wiring). Not fixed: the row stays open with these
figures (signoff/pending), after the three drawings recorded there.

## Level shifters and counter

**A `>` in a .control `let` is an output redirection.** The first cosim run stopped with
"ambiguous output redirect" on a bit test written `(vb > hd)`; it is written `gt`.

**A floating-point quotient printed a residue of 2e-14 %** for an exact count at ss_cold and
ff_hot; the cosim bench computes period_err_pct from the integer counts.

## Logic and flow

**The logic bench ran 40 s in Icarus.** jujora_digital's bench (tb/jujora_digital_tb.sv) simulates
3.0 M CLK, 2.5 M of them the one conversion on the 250 ms gate (gate code 11); the logic alone
costs about 4.7 us of Icarus time a CLK (a scratch bench with the logic counting and nothing
else: 14 s for 3 M CLK), and the reference model, stepping at every CLK as an automatic task, about
as much again. Fix: the model as a static task with 32-bit CLK times, a short way through CLK inside
a gate that change nothing (no edge, no write, EN high, no limit near), and one delay in place of
a wait for each CLK: 22 s for the bench, 25 s for `make logic-bench` with the counter's bench. The
other gate-11 cases (OSC stuck low and high) end at the 2 ms watchdog.

**The flow's DRC failed the kit's global density rules.** The stock flow's KLayout DRC (the
platform's minimal deck, density rules on) of jujora_digital with the platform's grid (a
TopMetal1/TopMetal2 core ring in a 17.5 um margin) and no fill: 12 violations, every one a global
density (Activ 29 %, Metal1 31 %, Metal2 5.5 %, Metal3 5.3 %, Metal4 0.7 %, Metal5 0.9 %,
TopMetal1/2 13 %, against 35 % (25 % on the top metals) at least), with none left by the router.
With the platform's metal fill (USE_FILL): 8 (Metal2 16 %, Metal3 18 %, Metal4 29 %, Metal5 32 %;
Activ and Metal1 unchanged, since the band of the ring holds neither). Without the ring (the
platform's stripes run to the block's edge, where the chip's grid meets them) and with a 2 um
margin: Activ 39 %, Metal1 41 %, Metal2 21 %, Metal3 23 %: 4 left. The project's denser fill
(flow/fill.json) had not been read at all: the platform sets FILL_CONFIG with a plain `=` after
the design's configuration, so flow/config.mk sets it with `override`. Metal fill of 2.5 and
1.2 um squares 1.0 um apart and 0.6 um from metal: Metal2 33.7 %, 1 left. Fix: on Metal2 and
Metal3, 2.0 and 1.0 um squares 0.42 um apart and from metal (the kit's filler rules: at least 1 um
wide, at most 5 um, 0.42 um from fill and from metal): Activ 39.0 %, Metal1 40.6 %, Metal2 37.6 %,
Metal3 40.5 %, Metal4 42.6 %, Metal5 44.8 %, TopMetal1/2 35.6 % (each under its maximum of 55, 60
and 70 %), no violation (flow/run.sh, six runs of 150 to 170 s on 2 cores; the densities measured
on each run's final GDS with KLayout, a scratch script).

**The mode and reference controls.** CTRL.MODE (bit 12: 0 resistive, 1 capacitive) and CTRL.REF
(bit 13: the on-chip RREF read in place of the selected input) reach the channel's MODE and REF
through the counter, which holds them beside SEL and takes all three together, only while not
busy: a change of MODE switches the core's mode and a change of REF the mux onto RREF, each of
which moves the channel as a change of input does, so either one restarts the settling wait
(0.5 ms; 50 us with gate code 00) and the first period after it is dropped. STATUS[6] and [7] show
the held MODE and REF as STATUS[5:4] shows the held SEL. `ref` is a keyword of SystemVerilog, so
the port of jujora_digital (and of the counter and the registers) is written as the escaped
identifier `\ref`; its name in the netlist, the SDC and the d_cosim port lists is `ref`. With the
two controls: `make logic-bench` failures 0, reset_x 0 in about 27 s (RTL in Icarus); `make flow` 920
cells after synthesis (874 before), a 203.8 x 203.8 um block, no violation, setup slack +9.72 ns,
hold slack +0.11 ns, 145 s on 2 cores (the routed logic; runs of this change, not of a sign-off).

**The first MODE and REF cases of jujora_digital's bench could not fail on a missed wait.** The
cases that write MODE or REF while idle first changed the input in the same write, so the wait
they timed came from the SEL change: a copy of the counter whose settling wait ignored MODE and
REF still passed them (a scratch run). Fix: each such case first settles on its input, so that
only MODE or REF changes; that copy then fails seven of the eight cases that time a wait (the
eighth, the return to IN1, changes the input too). Copies that take MODE or REF while busy, show
STATUS[7:6] swapped, or take REF from CTRL bit 14 each fail cases of their own (scratch runs); the
counter's bench fails its copies whose wait ignores MODE and REF, or that take MODE while busy.

**The top bench's host runs one conversion that the deck picks.** tb/jujora_top_host.sv reads
CTRL's CHAN, MODE, REF and GATE from strap inputs, which benches/digital.inc pulls to IN1, MODE 0,
REF 0, gate code 00 through 1 MOhm each (the conversion of benches/top.sp, unchanged: r_err_pct
+4.8 % at tt, extracted mirror and core, a run of this change); a deck drives a strap node
(host_mode, host_ref, host_chan1/0, host_gate1/0) with a source of its own to pick another: one
capacitive conversion (MODE 1), an open-sensor reference conversion (the same, no sensor on CS),
or a resistive conversion of RREF (REF 1). Plusargs would have needed a .model line of each
deck's own in place of the one in digital.inc. A scratch deck with the logic alone and a 5 us
OSC_D (build/scratch, not kept) read n_per 5, n_clk 250, status ok with the defaults, with MODE 1
and with REF 1 on IN0, and MODE, REF, SEL at 0 or VDDD as picked (2 ns edges); with gate code 01
on IN3 the counts were 500 and 25000, done at 3.01 ms.

## Capacitive readings through the counter

**What the benches read.** benches/cap_reading.py runs two whole-channel runs a corner side by
side: `function` converts a 10 pF sensor and an open CS through the counter in d_cosim
(benches/cap_case.inc: the top bench's circuit and logic, CTRL.MODE set by the bench's
microcontroller) and reads Cs = (T - T_open) / 0.5 us/pF; `bad` converts with CS shorted to VSS
and to VDD and counts the readings that end with status ok; `mode` times the first period that
the counter would count after R at 10 kOhm to C at 1 nF and after the way back, against the
settled one (OSC_D's edges taken as the counter takes them, no logic). The open CS's own reading,
T_open / alpha_C, is printed as open_pf: the pad's 5 pF, the core's node and the delays, a true
reading. First runs (scratch, schematic core, the stand-in comparator, tt): cs_err_pct +0.19 %
(10.019 pF), open_pf 7.31 pF; status no_osc with either short (n_good 0); rc_err_pct +0.0004 %,
cr_err_pct -0.0095 %.

**The mode-change bench waits 50 us, not 0.5 ms.** After C to R at 10 kOhm the counter's 0.5 ms
wait is a hundred R-mode periods of the whole channel; the bench takes the wait of the bench gate
code (50 us), which leaves the channel less time to settle, so a first period within 0.1 % there
is within it after 0.5 ms too.

**A shorted CS stopped the run at the logic's first writes.** With the time step let grow to
200 ns (nothing moves in a shorted channel, and the watchdog needs 2 ms of it), ngspice rejected
a long step across the register write at 3.4 us and stepped back behind the logic's time; d_cosim
cannot go back ('time reversal in Icarus Shim VPI', then 'timestep too small'). The same stop,
with 2 ns edges out of the logic's bridges, had stopped the top bench at ff_hot. At 20 ns the
shorted run took 660 s. Fix: breakpoints at most 10 ns apart through the writes and the channel's
start (0 to 7 us), past which the step may grow to 500 ns: 79 s, 9239 time points (scratch run with
a PWL grid, schematic core, tt), status no_osc as before. The grid is a PULSE source in
cap_case.inc; its first form, with no pulse width, set no breakpoint at all in ngspice, and the
shorted run stopped as before (extracted core, tt).

**Runs end when the counts are read.** cap_case.inc stops the transient once the counter's done
flag, 0.2 us late through an RC, passes 0.9 VDDD (`stop when`): a run is as long as its
conversion (about 95 us with nothing on CS, 105 us with 10 pF at tt) and tstop only bounds a
conversion that never ends. model_bench.py's log check takes ngspice's 'pause requested' of such
a stop as no failure.

**The open CS is the slow run.** Its 3.7 us period gives about 25 reversals in the conversion,
each a few hundred ns of steps of tens of ps through the comparators and the latch: 6.4 minutes
at tt with the machine shared (schematic core) against 3.9 for the 10 pF sensor. abstol = 1e-12 and chgtol = 1e-14
(which halved the core bench) stopped it with 'timestep too small' at node vdd.


**The first clean-clone run of the capacitive mode (74458d3) ran 60 minutes and left figures out.**
With the capacitive benches beside the resistive ones (and other simulations for its first ten
minutes) top at the three corners, trim at ff_hot, cap_function at the three corners and cap_mode
at tt ran out of their time-outs (10 and 15 minutes): those are now 20 minutes (top, trim) and
30 (cap_function, cap_mode), a simulator limit and no gate. The operating point of the whole
channel in R mode did not converge in 3 of trim's 5 mismatch samples and in 1 of tempco's (gmin
stepping, source stepping and the transient fallback failed, 'trouble with node vdd'); the same
seeds had run before the mode's switches, the comparator's second pair and the redrawn core
(which also change what each seed draws). Scratch runs of the failing trim sample at 100 kOhm
with .nodeset or .ic of the comparators' states, itl1 = 1000, 50 gmin and source steps, no .ic,
a .nodeset of CS and the T-switch's middle, or 1 GOhm from CS to VSS each failed the same way:
not yet diagnosed, and the two rows stand in signoff/pending. cap_temperature_drift_10p read
0.878 / 1.018 / 0.725 % on the extracted core, over its 1 % at ss_cold (pending). The planted
crossbar fault patched only the schematic while the benches simulate the extracted core, and
signoff refused the copy (its extraction no longer matched): its [[fault]] now draws and extracts
the copy's core again (a scratch run of the patched copy: cap_periods 4 at tt).

## Model

The model (model/jujora_model.py) takes its parameters from block runs at each corner and is held
to one whole-channel run at 10 kOhm by the `model` bench (model/model_bench.py, decks in model/).
Failures on the way, each a run of that bench or of its decks at tt unless named:

**A reversal's return crossing came before the comparator had tripped (1 MOhm).** The first cut
took the time that a reversal adds to the period, l, between the ramp's two crossings of the
comparator's static trip. At 1 MOhm the ramp moves 2 uV/ns, and the charge kicks at the trip (tens
of uV) crossed the level again 7 ns after the first crossing, before the comparator's output had
moved: l read 7 and 8 ns against about 100 ns at 10 kOhm (core_reversals deck, extracted core).
Fix: l between the ramp's straight segments before and after the reversal, each through the ramp
at 30 and 90 mV inside the swing and extended to the trip level.

**At low currents a reversal gains time: a charge per reversal.** With the segments, l came out
+98 / +108 ns (upper / lower reversal) at 10 kOhm, +26 / +42 ns at 100 kOhm and -810 / -729 ns at
1 MOhm: a fixed charge Q left on Cint at each reversal adds Q / I, -18.6 and -17.2 fC from the two
lowest currents, a shift of the thresholds by -1.78 mV (-1.34 mV at ss_cold, -2.24 mV at ff_hot).
It goes as R and trims out; the model puts it in Vshift and leaves 2 td + 2 Cint / Gm of l, which
takes td alike at 100 kOhm and 1 MOhm (td at 2 mV/us is not resolved: see the comparator's note).
It is not traced to its devices (the steering switches and dummies, the comparators' kickback).

**ngspice's meas keeps seven digits.** SUM's step at 1 MOhm, 88 uV on 1.05 V, read as 8.8e-5.
Fix: SUM against VCM, in mV.

**The mirror's outputs at zero current are no leakage.** A first cut added ten times the mirror's
outputs at zero sensor current (with the steering switches on them) to the input, and took them
out of the mirror's ratio: 0.16 nA out of ISRC and 0.28 nA into ISNK at ff_hot, 2.2 nA at the
input, while the ratio measured at 20 nA stays within 0.07 % of 1 (mirror deck, ff_hot, extracted
mirror): with no current the mirror's input has no operating point of its own. The figures at the
four measured currents came out the same (the two parts cancel there), but the leakage read
2.2 nA. Fix: the mirror's ratio as measured at each current, its own junctions inside it, and of
the zero-current outputs only what the steering switches add (under 1 pA at the three corners).

**The V2I's pass device has a substrate current, and it is most of the trim error at ff_hot.**
The path from the pass device to the mirror's outputs gains more than the mirror alone: +46 ppm at
10 kOhm and +665 ppm at 1 MOhm at tt, +1087 and +7316 ppm at ff_hot, none at ss_cold (v2i and
mirror decks). The pass device's drain carries 0.92 nA more than its source at 20 uA with 1.9 V
across it (a scratch operating point of the device alone at the bench's voltages, tt): a current
into the substrate that grows with the current and with the voltage across the device (impact
ionisation in the device model). It moves with R, so it does not trim out: the model with the
V2I's current gain held at 1 gives 0.12 % at 10 kOhm at ff_hot against 0.67 % with it (0.014
against 0.069 % at tt). The trim bench's 0.679 % at ff_hot (extracted core) is mostly this,
on the model's account. Not mended here; less voltage across the pass device would be the place
to act (not tried).

**The comparators' trip sweeps fell back to a transient operating point at ss_cold**, at the
snap (the comparator regenerates between two sweep points), and the bench failed on the fallback.
In a sweep it is harmless; at an operating point that a .noise or a figure rests on it is not.
Fix: the comparators deck marks its sweeps, and the bench fails on a fallback anywhere else.

**The 1 kOhm reversals did not fit in 1.6 us at ss_cold** (Cint at wcs, slower reversals): the
second lower reversal's return fell outside the run. Fix: 2.2 us.

**.noise needs an AC value on its input source:** without one ngspice aborted the mirror's noise
analysis ('ac input not found'); the mirror's sensor current has one, and the V2I fixture's VREF
source gets one by `alter` in the deck.

**The model's figures** (`signoff sim signoff/jujora.toml model --corner C --samples 0`: the model
from block runs at the corner, the mux, V2I, comparators and latch as schematics, the mirror and
the core extracted; the transistor period from the whole channel with the extracted core and
mirror; the spread an estimate from .noise):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| period at 10 kOhm, whole channel | 5.23085 us | 5.78492 us | 4.68906 us |
| period at 10 kOhm, model | 5.22988 us | 5.78428 us | 4.68896 us |
| model_agreement (row <= 0.5 %) | 0.018 % | 0.011 % | 0.002 % |
| conversion_spread, 250 ms, worst 1 k .. 1 M (row <= 0.02 %) | 0.0043 % | 0.0038 % | 0.0045 % |
| of it at 1 MOhm: comparators / input current / (mirror alone) | 0.0039 / 0.0018 / (0.0011) % | 0.0033 / 0.0018 / (0.0013) % | 0.0041 / 0.0018 / (0.0010) % |
| error after the trim, 10 k / 100 k, model | 0.069 / 0.034 % | -0.172 / -0.035 % | 0.672 / 0.398 % |
| the same, trim bench (extracted), max of the two | 0.065 % | 0.170 % | 0.679 % |
| stretch_100ohm, model (row <= 1 %, stretch) | 7.1 % | 14.9 % | 22.4 % |
| Cint; Vshift (trips + charge) | 10.04 pF; -1.20 mV | 11.04 pF; -0.81 mV | 9.04 pF; -1.62 mV |
| at 10 kOhm: 2 (td_H + td_L); 4 Cint / Gm; Gm | 135.6 ns; 88.6 ns; 0.453 mS | 167.0 ns; 108.4 ns; 0.407 mS | 120.6 ns; 73.7 ns; 0.491 mS |
| bench time (wall, the machine shared) | 153 s | 164 s | 125 s |

The spread is the comparators' more than the input path's: at 1 MOhm their flicker noise (about
9 uV/rtHz at 1 Hz at the input, the first stage's pair and loads about alike) against a 0.5 V
swing, then the mirror's and the V2I's flicker against a 20 nA current. At 100 Ohm the model
extrapolates its 1 k .. 1 M tables (a period of 0.27 us at tt, the delays at a slope ten times
the fastest measured), so the stretch row's figure is the extrapolation's, not the circuit's. A
planted slip caught by model_agreement alone, tests/faults/channel_wire_pf.patch (the wire
estimates of ISRC and ISNK written as 12 pF): the whole channel at 10 kOhm 5.3040 us, 1.40 %
over the model's 5.2299 us (a copy of the project with the patch, model bench, tt). Its 1.4 %
lies inside the function rows' bands; the trim and core benches were not run with it.

## Simulation

**The transient stopped at 1 MOhm when the latch regenerated.** As the ramp crossed VH at
2 mV/us the upper comparator's output moved slowly and the latch's regeneration failed Newton
with 'timestep too small' at node vdd (trim bench, tt, t = 1.46 ms). Fix: itl4 = 50 iterations a
time point in the sign-off's ngspice options; the same 1.6 ms at 1 MOhm then ran in 38 s.

**The 1 MOhm run stopped at ss_cold at node vdd** (core_start, t = 705 us): the 0.5 Ohm supply
wiring with no capacitance is a stiff node at the comparator's slow trip. Fix: 100 pF of on-chip
decoupling (an estimate) at VDD and VDDD in every bench that drives the supplies.

**The top bench's operating point did not converge at ss_cold** (whole channel with EN low;
gmin and source stepping failed). The top bench now powers the channel up from 0 V (uic) with
2 us supply ramps, EN at 3 us: +15.2 % at ss_cold (function_all).

**The whole channel's transient crawled with the counter's clock as an analog node.** Each CLK
edge is a breakpoint of the whole channel's matrix: 19357 time points in 20 us against 7359 with
the clock as a digital node (scratch runs, tt). The top bench gives the counter a digital 10 MHz
clock (d_osc with 2 ns edges); the cosim bench keeps the analog clock through 1 kOhm, so the
bridge from an analog clock stays tested. The counter's settling wait with the bench gate code
is 50 us (500 CLK) beside the 0.5 ms of use (design review R14).

**The start-up transient stopped at the first trip with ngspice's default reltol.** With
reltol = 1e-3 the startup bench failed with 'timestep too small' at node vdd as the upper
comparator tripped for the first time (t = 67.5 us, tt); at the configuration's 1e-4 it ran
(2.5 minutes, tt). The start-up benches keep 1e-4; the top bench, judged to +-5 %, runs at 1e-3.
Before that, with EN held high while both supplies ramped, the transient stopped at about 27 us of
a 50 us ramp as the level shifters' latches and every block switched on together: the start-up
benches raise EN 1 us after the ramp, as a microcontroller enables the channel once its supplies
are up.

**Transients stopped at comparator trips at single corners** ('timestep too small' at node vdd
or vl: trim and supply at ff_hot at 100 kOhm and 1 MOhm, tempco at ff_hot, core_start at 1 MOhm;
first sign-off run). gmin = 1e-15 in the sign-off's options let supply and core_start through at
ff_hot; trtol = 1 (smaller steps through each trip) in the trim, tempco and core_start benches
let the rest through, at about 1.8 times the time points (scratch runs of a 100 kOhm trim point,
ff_hot: 7547 against 4127 time points).

**The top bench stopped at ff_hot as EN first rose** ('timestep too small' at 3.401 us, the
start of EN's edge from the logic's output bridge, once jujora_digital had its mode and reference
outputs and the host its straps; clean-clone CI run of 60c772a). The same stop came with reltol
1e-4 in place of 1e-3 and with the time step held to 25 ns, and with 20 fF on EN; with the output
bridges' edges at 5 ns in place of 2 ns the three corners ran (top bench: +4.8 / +15.6 / -6.0 %
at tt / ss_cold / ff_hot, the first two as before). Fix: 5 ns edges out of the logic's bridges
(benches/digital.inc), still far shorter than any time that the channel's inputs resolve.

**The channel_change bench lost its figure with the drawn mirror.** It read the drain current of
the source output unit's mirror device by its device name, which the extracted netlist renumbers;
the mirror's output pins carry the steering switches' charge spikes (15 ns, up to 40 times the
20 nA, at each comparator trip). Fix: 0 V ammeters in the mirror's supply pins in cir/channel.sp
(behind the cascodes: every PMOS mirror device's current, and the NMOS pair's), with excursions
that return within 1 us passed over by measure.py; the bench now also covers the sink side
(ISNK settled later than ISRC: 111 against 51 us at tt). With the larger mirror units the bench
stopped at ff_hot with 'timestep too small' at node vref at the first comparator trip at 1 MOhm
(three variants of the units); trtol = 1 in the bench let it through (schematic, ff_hot).

**The top bench ran out of its time-out with the extracted core.** A top run took 295 s alone
and 296 s under a full machine (against about 180 s with the schematic core); in a clean-clone
run the tt and ff_hot runs passed the bench's 5 minutes and gave no figure. The whole-channel
benches have a 10-minute time-out.

**function_all at ss_cold, in parts (design review R23).** Untrimmed at 10 kOhm: Cint at wcs is
+10 %; the core's offset T - alpha R is 285 ns (core bench at ss_cold, extracted: +15.7 % in
all); the top bench's reading adds the V2I, the mux and the count's one-clock quantisation
(0.4 % at the bench's 25 us gate).

**d_cosim reported 'time reversal in Icarus Shim VPI'** (13 times in a 110 us top run, tt): the
analog solver stepped back 1..9 ns after the logic had advanced to a clock edge, and signoff voids a
run with an error. The counter has no delays of its own and samples every input on a 100 ns
clock, so its time precision is now 10 ns, within which such a step back is no reversal; no
message since.

**CI ran 35 minutes once the model, the flow and their faults were in** (clean-clone .ci/run of
88794e3: the channel's rows 1630 s, its faults 292 s, then the two drawn blocks' configurations in
turn). The runs' timeline showed the cause: signoff starts the runs in the order of the rows, and
the project's start-up rows (six runs of about 330 s) came last, so one ran alone at the end; the
model fault reran three model benches of 2.5 minutes each in a stage of its own. Fix: the project's
rows listed longest bench first, the model bench runs the whole channel beside its block runs
(1m53 against 2m44 at tt, the same figures), and the mirror's and the core's configurations run
beside the channel's: 27.0 minutes (ec32cdd: rows 1388 s, faults 178 s); with the comparator's
rows moved before core_start and the logic benches run once (by signoff's logic row, no longer
also by `make test`), 23.4 minutes (7bb162e: rows 1223 s, faults 152 s). Before that, trim,
tempco and channel_change had dropped trtol = 1 where the default runs through (trim keeps it at
1 MOhm, where ss_cold stops without it), with the same figures at every corner and sample; the
start-up benches at a 0.4 us step in place of 0.1 us were no faster (their time goes to the trips).

## Capacitive mode

The same core reads a grounded capacitive sensor Cs on the pad CS. With MODE high the mux selects
the on-chip reference RREF (cir/mux4.sp: a fifth force and sense pair, rppd 1 x 36.2 um in series
with rhigh 4 x 1.7 um, 10.000 kOhm at tt), so the mirror carries one current, Im = 2 uA; the
integrator OTA is off with its output high impedance (integ_ota's ENH); cir/mode_sw.sp, one leaf
block in osc_core, closes the force T-switch from SUM to CS and the sense switch from CS to RAMP,
puts SUMC (the comparators' second pair) on VCM instead of SUM, and crosses ISRC and ISNK at
latch_steer's current pins, so that the steered outputs charge and discharge Cs + Cp between VL
and VH directly and the latch keeps its R-mode timing (design review R39, R42, R44). RUN's bias
detector takes IBD, which stays on; Cint is shorted in the start state only in R mode; a change of
MODEH empties CBD, so that either change of mode goes back through the start state (R16, R43).
REF alone selects RREF in R mode (the reference reading). T = 2 (Cs + Cp) dV RREF / (delta VREF)
+ a constant, alpha_C = 0.5 us/pF.

Figures (whole channel as transistors, the mirror extracted, the oscillator core from its
schematic, cir/comparator.sp as the stand-in with its SP SN ports unconnected: the drawn core is
still the R-mode one; `signoff sim` on a copy of signoff/jujora.toml whose osc_core cell has no
layout; run times with the machine shared by other runs, two of these at a time):

| row | figure | tt | ss_cold | ff_hot | run time a corner |
|---|---|---|---|---|---|
| cap_trim_error | cap_trim.err_max_pct | 0.1356 | 0.1052 | 0.1358 | 199 s alone (tt); 179 / 197 s |
| (information) | err_10p_pct / err_100p_pct | +0.136 / +0.035 | +0.105 / +0.032 | +0.136 / +0.026 | |
| (information) | alpha_us_per_pf, cp_pf | 0.5004, 8.59 | 0.5561, 8.69 | 0.4470, 8.55 | |
| cap_periods | cap_trim.missing_periods | 0 | 0 | 0 | (the cap_trim runs) |
| cap_trim_error_mismatch | cap_trim.err_max_pct, 5 fixed-seed samples | 0.1327 .. 0.1360 | | | 520 s for the tt run and the 5 samples, two at a time |
| cap_supply_sensitivity | cap_supply.dt_pct | 0.0282 | 0.0027 | 0.0507 | 121 / 143 / 133 s |
| cap_supply_sensitivity_10p | cap_supply_10p.dt_pct | 0.0042 | 0.0413 | 0.0413 | 142 / 143 / 153 s |
| cap_temperature_drift | cap_tempco.dt_pct | 0.234 | 0.348 | 0.138 | 123 / 110 / 161 s |
| cap_temperature_drift_10p | cap_tempco_10p.dt_pct | 0.416 | 0.540 | 0.251 | 141 / 117 / 145 s |

The R mode with the mode's switches in place (schematic core): core bench at tt, period_err_pct
+3.6031 % against +3.5992 % for the core before the mode (the same bench on a copy of the tree
before these changes): +0.004 %, where the budget allows 0.2 %; integ_loop PM
64.04 / 64.95 / 63.17 deg (tt / ss_cold / ff_hot), gain 65.4 / 66.6 / 63.7 dB; leakage 0.0560 nA at ff_hot (RREF's off force
switch among the off switches).

The resistive rows at tt with the mode in place (the same views): trim err_max_pct 0.0551 (378 s),
top r_err_pct +3.6 (404 s), supply dt_pct 0.1058 (204 s), tempco dt_pct 0.0936 (209 s), idd
0.3456 mA, startup / startup_fast / startup_gate_high 32.54 / 32.56 / 32.54 us (about 370 s
each), core_start ramp 1.316 V, first period 0.010 %, first edge at 1 MOhm 122.7 us (269 s),
channel_change 110.7 us (242 s), v2i_loop PM 69.09 deg, v2i_hold pad 0.047 mV, v2i_drive peak
0.198 mA, mirror bow 0.056 %, lshift, cosim 0 %, v2i_offset 0.048 mV (nominal run). dump_loop was not
run: it includes the drawn core's wiring (build/wiring), which comes from the extraction of the
R-mode core.

Mode changes (scratch run at ss_cold on an earlier cut of the mode, force switch 32/0.45 and the
off OTA's tail floating: osc_core with the mirror and the bias, 2 uA each way, 10 pF on CS; MODEH up
at 20 us and down at 60 us): BD fell from 2.70 V to 30 mV and 14 mV within 100 ns of each change,
RUN rose again 3.2 us after each; the periods were 5.715 us in R mode before, 8.715 us in C mode
from the second one on, and 5.715 us again in R mode after, RAMP and SUM at 1.064 and 1.045 V when
RUN released them.

At ss_cold and ff_hot: trim err_max_pct 0.129 / 0.625 (362 / 402 s), top r_err_pct +14.4 at
ss_cold (345 s), supply dt_pct 0.028 at ss_cold (185 s).

**The top bench stopped at ff_hot with 'timestep too small'** at 3.401 us, as EN rises and the
core's new enable gates, the mux's decode and the bias switch together (the copy before the mode
ran through: -7.0 % at ff_hot, 323 s, schematic core). Scratch runs of the deck to 6 us: with a
step of at most 10 ns in place of 20 ns, or with reltol 1e-4 in place of 1e-3, it ran through
(the same stop is the one that the logic's 5 ns output edges had cleared on the channel before
the mode; section Simulation). Fix: breakpoints at most 9 ns apart through the register writes and
the channel's start (0 to 7 us), as in cap_case.inc, with the 20 ns step limit kept after them
(a 10 ns limit throughout would about double the run).

**The off OTA left the sensor node's capacitance to chance.** With ENH low the first cut of
integ_ota's power-down let TAIL, FA and FB float; the input pair's gate capacitance on SUM (about
1.5 pF, part of Cp in C mode) then hung on a node set by leakage, and the C-mode period at 10 pF
depended on the operating point the run started from: 8.6276 us from the node at 0.9 V, 8.6523 us
from 1.25 V (0.29 %; each run's own periods agreed within 0.002 %; scratch runs, tt). Fix: TAIL held
at VDD while off (XMOT), so that the pair's channel is a defined plate: 9.3093 and 9.3091 us from
the two starts (Cp up from 7.2 to 8.6 pF).

**The force T-switch's first size was read from the wrong figure.** With 8/0.5 transmission gates
SUM swung +-17 mV about CS at 2 uA (ss_cold, 2.7 V, scratch run of the core with a 10 pF sensor),
which is what Cint's charge 2 Im Ron per reversal (4 Ron Cint of the period, moving with Ron over
supply and temperature) would come to with 8.5 kOhm. Most of that swing is the reversal's own
transient: with 32/0.45 devices the peaks were still +-9.7 mV and the median offset 0.43 mV, about
0.2 kOhm. The switch is 16/0.45 (two fingers) per device: about 0.4 kOhm at ss_cold, a Q term of
about 16 ns a period.

**The first trim bench ran 6 minutes 22 s alone at tt.** It timed two whole periods at each of the
four sensors from a start at 0.9 V: about 5500 time points a sensor, 700 to 900 of them at each
reversal (the comparators, the latch and the steering switch within some 30 ns; the number of
points hardly moves with the step limit), so the time goes with the number of reversals. Fix: the
settled start 50 mV below VH, one whole period after the first edge (one_period.inc): 3 reversals
a sensor instead of 5 to 7, 199 s alone at tt, with the first whole period within 0.0001 % of the
second at 10 pF (tt). The supply and drift benches are split by Cs (100 pF with its row, 10 pF in a
bench of its own), about 2 minutes each.

**The crossbar fault could not fail a row at first.** With the crossbar left straight the sensor
node runs down to VSS and OSC_D has no edge: the measures fail and signoff voids the run, which is
no catch. Fix: one_period.inc gives per = 0 without two edges, and cap_trim prints
missing_periods, the sensors with no whole period, judged by the row cap_periods (max 0); on a
patched copy at tt it reads 4 and the row fails (tests/faults/mode_crossbar_straight.patch, 66 s).
