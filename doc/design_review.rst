Design review table
===================

Each finding of the reviews of the channel's plan (R1..R11), of its first cuts (R12..R23) and
of the built channel with the capacitive plan (R24..R48), each case found later (C1..C17,
N1..N4), with its failing case, its severity, the fix or the reason for none, and the bench, row
or test that covers it with its figure now. Severity: *stops* (the
channel does not work), *row* (a row of the specification fails), *budget* (a budget line is over,
no row fails through it alone), *plan* (a wrong figure or formula in the plan).

Figures are from sign-off runs (``signoff run`` on signoff/jujora.toml, signoff/mirror.toml and
signoff/osc_core.toml, a clean clone through .ci/run): those of R1..R23, C1..C11 and N1..N4 from
the run of 3473722, before the capacitive mode, the comparator's second pair and the core's
redrawing, and not updated since; those of R24..R48 and C12..C14 from the clean-clone run of
74458d3 (60 minutes, with time-outs: where a figure is missing the row says so); that of C15
from the clean-clone run of 64e1027 (109 minutes); those of C16 and C17 from the clean-clone
run of 1261568 (55 minutes), which also made the README's results table.
They are given as tt / ss_cold / ff_hot where a row runs at the three corners. "Extracted": the bench simulated
the drawn mirror and oscillator core from their extracted layouts, the rest from schematics;
"schematic": the bench holds neither drawn block. "Pending" means that the row stands in
``signoff/pending`` with that figure.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 16 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Figure now
   * - R1
     - The idle mirror output returned into the VCM pin through a 1 kOhm source: VCM steps
       +-20 mV at each reversal, the error is no longer of the form aR + b.
     - row
     - ``dump_buf``, a VCM follower inside the core, holds DUMP; VCM, VH, VL and VREF see gates
       only; the top bench drives VCM through 1 kOhm with 1 nF.
     - row dump_stability (``dump_loop``, worst of sourcing and sinking 20 uA)
     - 62.0 deg at ss_cold (73.7 / 62.0 / 75.5), schematic
   * - R2
     - The budget counted comparator delay once and leakage at a tenth.
     - plan
     - T = alpha R + 2 (td_H + td_L) + 4 Cint / Gm; leakage referred to the input. The budget
       is the plan's; the rows judge the result.
     - row trim_error (``trim``)
     - 0.065 / 0.170 / 0.679 %, extracted
   * - R3
     - A slope-independent comparator delay cannot be had.
     - plan
     - The budget bounds 4 x [td(0.2 V/us) - td(2 V/us)] <= 10 ns; the comparator bench sweeps
       four slopes.
     - project row comparator_delay_slope (``comparator``)
     - 5.95 / 6.25 / 6.10 ns, schematic (see R12)
   * - R4
     - The V2I's Miller slew (0.02..0.05 V/us) eats the start-up row.
     - row
     - A proportional slew boost (no comparator, dead zones), the gate held at VSS until the
       bias is up; the start-up benches start the gate low and high.
     - project row v2i_slew (``v2i_drive``); row startup and project rows startup_fast,
       startup_gate_high
     - 1.77 / 1.10 / 2.42 V/us; 32.8 / 37.5 / 13.3 us (each of the three cases), extracted
   * - R5
     - A channel change from 1 k to 1 M starves the integrator for 20..45 us.
     - row
     - Break-before-make mux; the counter waits >= 0.5 ms after any SEL or EN change, drops the
       first period and holds SEL while busy.
     - project row channel_change (``channel_change``, both mirror currents); the logic bench's
       cases
     - 111 / 57 / 154 us, extracted
   * - R6
     - The counter hung when OSC stopped; a shorted sensor drew milliamperes.
     - stops
     - A 2 ms no-edge watchdog (status no_osc), over_range, saturating counts; the V2I's replica
       clamp on a shorted pad.
     - rows logic_bench and logic_reset (``logic``: the counter's bench and jujora_digital's
       around its reference model: OSC stuck low and high, stopping mid-gate, at CLK/2.5);
       project row v2i_short (``v2i_drive``)
     - failures 0, reset_x 0; i_short 0.27 / 0.16 / 0.38 mA
   * - R7
     - The mirror's mismatch error drifts as 1/T in weak inversion (1.7 % at 1 sigma with
       100 um2 units).
     - row
     - PMOS units 4160 um2, NMOS units 5760 um2 (R22), each a separate instance; drawn, every
       finger a device of its own.
     - row temperature_drift_mismatch (``tempco``, 5 fixed-seed samples)
     - 0.052..0.266 % over 5 samples at tt, extracted
   * - R8
     - Comparator hysteresis adds to dV and drifts with temperature.
     - row
     - A hysteresis of about 0.6 mV set by a current ratio to the pair's tail (R18); both
       comparators take the ramp on the same input.
     - project row comparator_hysteresis (``comparator``)
     - 0.57 / 0.53 / 0.63 mV, schematic
   * - R9
     - OSC could outrun the counter's synchroniser.
     - row
     - CLK fixed at 10 MHz; lshift_dn holds OSC_D's high and low times.
     - project rows lshift_dn_high, lshift_dn_low (``lshift``, 2.2 MHz)
     - high 227.5 / 227.7 / 227.4 ns, low 227.1 / 226.9 / 227.1 ns
   * - R10
     - The mirror cannot stay in one inversion regime over three decades.
     - row
     - Weak inversion at the 20 uA unit current (PMOS W/L 154, NMOS W/L 71); every copy a
       mirror device and a cascode, so each output sees Vsd = Vsg at every current.
     - project row mirror_bow (``mirror``); signoff/mirror.toml's mirror_bow
     - 0.056 / 0.046 / 0.055 % extracted (the simulator's rshunt, C2); the drawn mirror alone
       0.0015 / 0.0022 / 0.0074 % (no rshunt)
   * - R11
     - The benches as planned would not fit a 30-minute CI.
     - budget
     - A 25 us gate code for benches; trim from a settled state, two whole periods a point; the
       extracted blocks with their fingers merged (C2).
     - the CI run
     - the whole sign-off in 23.4 minutes on 8 cores (.ci/run on a clean clone of 7bb162e, with
       the model, the flow and three faults); the longest runs top and the start-up benches
       (about 350 s each under a full machine), with a 10-minute time-out (C5, C6)
   * - R12
     - The period's offset moves with the ramp: +0.81 % at 10 k after the trim, from the
       comparator chain (4 x [td(0.2) - td(2)] = 41..53 ns).
     - row
     - The comparator rebuilt: three linear stages settled even at 2 V/us, a push-pull node Y
       reached with a gain of about 440, two current-limited inverters; drawn compact (C4). The
       core's own trim error at 10 k (scratch deck, schematic, tt) +0.076 %.
     - project row comparator_delay_slope; row trim_error
     - 5.95 / 6.25 / 6.10 ns, schematic; trim 0.065 / 0.170 / 0.679 %, extracted
   * - R13
     - The weak-inversion mirror stops the transient ('timestep too small') at 100 k and 1 M.
     - stops
     - rshunt = 1e12, abstol = 1e-14, chgtol = 1e-16 (and itl4 = 50, see N2) in the sign-off's
       ngspice options; rshunt's 1 pA/V counts in the leakage figure. rshunt = 1e14 lost the
       operating point of core_start at ss_cold, so it stays.
     - ``trim`` at 1 MOhm, ``channel_change``, ``core_start`` at 1 MOhm
     - all run at every corner (trim 0.065 / 0.170 / 0.679 %, extracted)
   * - R14
     - A 0.5 ms wait at 10 k is a hundred periods: a whole-channel bench over 5 minutes.
     - budget
     - The bench gate code 00 has a 50 us settling wait beside the 0.5 ms of use; the top bench
       gives the counter a digital clock (N3) and runs at reltol 1e-3.
     - ``top`` (rows function_tt, function_all)
     - function_tt +4.8 % at tt, extracted; a top run 296 s under a full machine
   * - R15
     - The V2I never released the pass gate: BD at 48..109 mV, no sensor current at any corner.
     - stops
     - The bias detector's pull-down has its gate at VSS (a gate-off device matched to the bias
       output's leakage); BD reset with ENH low.
     - project rows v2i_release, v2i_hold_gate (``v2i_hold``)
     - pad error 0.047 / 0.028 / 0.29 mV; gate with EN low under 0.001 mV, schematic
   * - R16
     - The core started with Cint charged to the supply: ramp kicked above VDD, first period
       3..4 times long, first gap at 1 M near the 2 ms watchdog.
     - stops
     - Cint shorted and the latch held reset until RUN, about 2 us after the bias is up.
     - project rows core_start_ramp, core_start_period, core_start_watchdog (``core_start``,
       10 k and 1 M)
     - ramp 1.323 / 1.318 / 1.327 V; first period within 0.007 %; first edge at 1 M 124 / 135 /
       113 us, extracted
   * - R17
     - The V2I's slew boost rang after a channel change (gate 1.4..2.1 V p-p, sensor current up to
       1.03 mA).
     - row
     - A proportional boost with dead zones, RZ 10 kOhm, a shorted-pad detector against VSS with
       anti-windup.
     - project row v2i_ring (``v2i_drive``, 1 MOhm -> 1 kOhm)
     - 0.198 / 0.198 / 0.199 mA, extracted
   * - R18
     - Comparator hysteresis moves with temperature and supply, over 1.5 mV at two crossings.
     - row
     - A hysteresis current of IB/67 switched at DA by Z: h = 2 Ih / gm of the pair, a ratio to
       the pair's tail (0.54..0.62 mV from -40 to 85 C at tt, scratch runs of the comparator bench).
     - project row comparator_hysteresis at the three corners; ``doc/crossings.md``
     - 0.57 / 0.53 / 0.63 mV, schematic; 0.54..0.61 mV at the six crossings (``doc/crossings.md``)
   * - R19
     - Each comparator draws 90..187 uA against a 100 uA budget.
     - budget
     - No inverter held at its switching point: both inverters current-limited to about 5 uA.
     - project row comparator_current (``comparator``, largest over the trip)
     - 63.5 / 36.7 / 93.5 uA, schematic
   * - R20
     - The integrator's Gm was a third of its design value; GBW 26 MHz, gain under 60 dB at
       corners.
     - row
     - Input pair at W/L 400 near weak inversion: GBW 40.5 MHz, gain 67.2 dB at tt (integ_loop).
     - row integrator_stability; project row integrator_gain (``integ_loop``: the least gain of
       the ramp at VCM, 0.7 V and 1.4 V)
     - PM 63.5 / 64.4 / 62.3 deg; gain 65.4 / 65.6 / 64.3 dB, schematic
   * - R21
     - The plan's formula left out the summing node's step 4 Cint / Gm (190 ns at 10 k).
     - plan
     - The formula carries it (``doc/design-notes.md``, and the core_period row's text); Gm
       raised (R20); the comparator's delay shortened (R12). Measured at a reversal of the
       extracted core (10 k, tt): the step is 8.84 mV (Gm 0.45 mS), 88 ns a period; the
       comparators and switching 120 ns. Not met after 4 attempts: it needs a comparator that
       senses the voltage across Cint. The model (model/jujora_model.py) carries the step and
       the delays, each measured on the extracted core at the corner it runs.
     - project row core_period (``core``, tt); row model_agreement (``model``)
     - +4.64 % at tt, extracted (pending; +3.60 % schematic); the model within 0.018 / 0.011 /
       0.002 % of the channel at 10 k
   * - R22
     - The sink's ratio mismatch (0.65 % sigma) is over its 0.4 % line.
     - budget
     - Larger NMOS alone could not do it (the PMOS part was 0.36 % at ss_cold): PMOS units
       4160 um2 and NMOS units 5760 um2.
     - project row mirror_mismatch (``mirror``, sigma of 5 samples of the ratio the period sees)
     - 0.174 % at tt, extracted (0.28 / 0.34 / 0.24 % schematic)
   * - R23
     - function_all has little room at ss_cold (+17.4 % untrimmed).
     - row
     - The delays shortened (R12, R20). Parts at ss_cold: Cint +10 % (wcs); the core's offset
       at 10 k 285 ns (core bench at ss_cold: +15.7 %, extracted); the rest V2I, mux and the
       count's one-clock quantisation.
     - row function_all (``top``)
     - +4.8 / +15.6 / -6.3 %, extracted
   * - R24
     - The drawn core's blocks were judged on schematics with no wiring (integ_loop, dump_loop,
       integrator_gain, the comparator bench); lumped into the old comparator, its wiring put
       comparator_delay_slope at 8.46 / 10.24 / 10.39 ns.
     - row
     - layout/wiring.py (``make wiring``) carries the extracted core's capacitors onto each leaf
       bench's copy of its block (build/wiring/); the comparator, integ_loop and dump_loop
       benches include them. With the drawn wiring the comparator's delay falls with the ramp's
       slope: comparator_delay_slope is over its row (pending, see R31).
     - project rows comparator_delay_slope, integrator_stability, integrator_gain,
       dump_stability (drawn wiring)
     - 19.7 / 15.3 / 28 ns (pending); 64.7 / 65.6 / 63.6 deg;
       65.5 / 66.5 / 63.7 dB; 77.2 / 65.4 / 79.1 deg
   * - R25
     - The model is checked at a point it was fitted at; its fault moves only the transistor side.
     - row
     - Not built yet: block runs off the check points, a trim-agreement row and a fault inside a
       block (pending model_predicts).
     - pending model_predicts
     - model_agreement 0.0713 / 0.0649 / 0.0445 % (fitted point)
   * - R26
     - The 'tool:' row view_label is not a fault of the tool.
     - minor
     - The row is out of signoff/pending: signoff names a bench 'schematic' when any cell in it
       runs from SPICE, which the whole-channel benches do (mux4, v2i, bias, level shifters); the
       README's and the datasheet's legend says what each view means, read from each run's cells.
     - the README's legend of views
     - not a figure
   * - R27
     - The stretch figure at 100 Ohm is a reading that the counter never gives.
     - minor
     - Not changed yet (pending stretch_status).
     - pending stretch_status, stretch_100ohm
     - 38.1 / 27.7 / 27.8 % (model, extrapolated)
   * - R28
     - Crossings report views typed in by hand and name no run.
     - minor
     - Not changed yet (pending crossings_views).
     - pending crossings_views
     - not a figure
   * - R29
     - Source files open with summaries; model_bench.py and flow/run.sh print nothing until they
       end.
     - minor
     - Not changed yet (pending source_headers); the files written since open with a title.
     - pending source_headers
     - not a figure
   * - R30
     - The start-up case with the pass gate high never starts high.
     - row
     - Not changed yet (pending startup_gate_high_case).
     - pending startup_gate_high_case; project row startup_gate_high
     - 32.4 / 37.1 / 13.2 us (the case as it stands)
   * - R31
     - The comparator is three linear stages, a push-pull stage and two current-limited
       inverters, not the two-stage comparator of the specification.
     - row
     - Three two-stage attempts (an input stage of the two pairs into diode loads, a second stage
       with the hysteresis, inverters as buffers) gave 78.95, 57.95 and 41.5 ns of
       comparator_delay_slope at tt with a 20 fF wire estimate; the comparator kept is the
       three-stage one with a second pair (SP, SN) on its own tail, which meets the row with the
       estimate (schematic) but not with the drawn wiring. Open (pending
       comparator_two_stage, jujora:spec:comparator_delay_slope).
     - project rows comparator_delay_slope, comparator_hysteresis, comparator_current,
       comparator_powerdown (drawn wiring)
     - 19.7 / 15.3 / 28 ns (pending); 0.91 / 0.86 / 0.97 mV;
       67 / 38.6 / 96.5 uA; 3.49 / 2.5 / 5.35 nA
   * - R32 .. R37
     - The pass device's substrate current, the V2I boost over mismatch, the pad clamps, the
       ammeters in the channel, the V2I OTA's wire estimates, lshift_up with VDDD absent.
     - row
     - Not built yet (pending pass_device_cascode, v2i_boost_mismatch, pad_esd_2kv,
       channel_ammeters, v2i_ota_wire_estimates, lshift_up_vddd_absent).
     - row trim_error, leakage (as they stand)
     - trim 0.372 / 0.320 / no figure (ff_hot ran out of its 10-minute time-out) %; leakage 0.056 nA
   * - R38
     - The comparator bench's operating point converged only through the transient fallback.
     - minor
     - The hysteresis state as .nodeset and a fresh operating point for each sweep; itl2 = 400
       carries the DC sweeps through the snap.
     - project row comparator_hysteresis (``comparator``)
     - 0.91 / 0.86 / 0.97 mV
   * - R39
     - A floating sensor in the integrator's feedback leaves a 1/Cs term (first capacitive plan).
     - plan
     - The sensor grounded on CS and charged by the steered mirror outputs, the integrator off
       (cir/mode_sw.sp in osc_core).
     - project rows cap_trim_error, cap_trim_error_mismatch (``cap_trim``)
     - 0.156 / 0.188 / 0.306 %; 0.14 .. 0.159 % over 5 samples
   * - R40
     - The reference reading keeps R mode's offset.
     - plan
     - CTRL.REF reads RREF in R mode as a self-test of the slope only; the two-point trim stays.
     - logic bench (REF cases)
     - failures 0
   * - R41
     - RREF of rppd alone moves T 2.1 % from -40 to 85 C.
     - row
     - RREF = rppd 36.2 um with rhigh 4 x 1.7 um in series (10.000 kOhm at tt, 0.21 % over
       -40..85 C, schematic).
     - project rows cap_temperature_drift, cap_temperature_drift_10p
     - 0.271 / 0.378 / 0.141 %; 0.878 / 1.02 / 0.725 %
   * - R42
     - The grounded node has the wrong loop sign: every capacitive conversion would end no_osc.
     - stops
     - A static crossbar of ISRC and ISNK at latch_steer's inputs in C mode (cir/mode_sw.sp); its
       planted fault (crossbar left straight) fails cap_periods.
     - project rows cap_periods, cap_function_tt, cap_function_all; fault
       mode_crossbar_straight
     - 0 / 0 / 0 sensors without a period; no figure (the bench ran out of its 15-minute time-out at the three corners; +0.67 % at tt in a scratch run of this tree)
   * - R43
     - The start-state short holds the latch, and RUN needs the integrator's bias.
     - stops
     - RUN's detector on IBD (on in both modes), Cint's short only in R mode, CBD emptied on a
       MODEH change (a return to R mode goes through the start state).
     - project row cap_mode_change (``cap_mode``, R to C and back)
     - no figure at tt (time-out; 0.0074 % in a scratch run) / 0.0179 / 0.0030 %
   * - R44
     - A switch that carries Im sits inside the thresholds.
     - row
     - A force T-switch SUM to CS (its middle at DUMP when open) and a sense switch CS to RAMP
       that carries no current; SUMC (the comparators' SN) at VCM in C mode.
     - project rows cap_supply_sensitivity, cap_supply_sensitivity_10p
     - 0.0167 / 0.0163 / 0.049 %; 0.0886 / 0.109 / 0.0787 %
   * - R45 .. R48
     - A shorted sensor read as valid, the channel's 71 uA with EN low, wire estimates beyond the
       V2I, and the bias-up detectors (R48's gate code: C15).
     - row
     - Not built yet (pending shorted_sensor_status, powerdown_current,
       wire_estimates_beyond_v2i, bias_detector_reset).
     - pending shorted_sensor_status, powerdown_current, wire_estimates_beyond_v2i,
       bias_detector_reset
     - not measured
   * - C1
     - A 1 ms EN drop during a 2.5 ms conversion: OSC stops and restarts inside the 2 ms
       watchdog, and a counter without EN gives a 17 kOhm reading with good status; without a
       SEL input it cannot hold SEL or start its wait.
     - row
     - The counter takes EN and the requested SEL, drives the held SEL to the mux, ends a busy
       conversion with no_osc as soon as EN is low, and restarts its wait on EN's rise; the top
       bench takes the mux's SEL from the counter.
     - rows logic_bench (cases en_dropped_1ms, en_dropped_1ms_gate_2m5), function_tt
     - failures 0
   * - C2
     - The drawn mirror, extracted one device a finger (488), bowed 0.36..0.63 %: the
       simulator's rshunt (1 pA/V at every node, device-internal ones too) drew 1.7 nA out of G.
     - row
     - layout/merge_fingers.py merges the parallel fingers back into devices (488 into 12, every
       wiring capacitor kept) for the whole channel; signoff/mirror.toml judges the drawn mirror
       with no rshunt (operating points only).
     - project row mirror_bow (extracted, merged); signoff/mirror.toml
     - 0.056 / 0.046 / 0.055 %; 0.0015 / 0.0022 / 0.0074 % alone
   * - C3
     - channel_change lost its figure with the drawn mirror (a device-name probe, renumbered on
       extraction); the mirror's output pins carry 15 ns switching spikes; with the larger units the
       bench stopped at ff_hot ('timestep too small' at vref).
     - row
     - Ammeters in the mirror's supply pins (cir/channel.sp), spikes that return within 1 us
       passed over (measure.py, with a test), trtol 1.
     - project row channel_change
     - 111 / 57 / 154 us, extracted
   * - C4
     - The redesigned comparator, drawn as the first cut was, lost its speed to the wiring (its
       nodes 10..30 times the few fF it was sized with): core_period +6.79 %, function_tt +6.8 %,
       over +-5 %.
     - row
     - The comparator redrawn compact (one row a stage, rising and falling nets apart, SETB's
       inverter over CH): +4.64 %. Raising its inverters' current to 10 uA gave +5.58 % but
       105 uA at ff_hot (not kept).
     - row function_tt (``top``); project row core_period
     - function_tt +4.8 %, core_period +4.64 % (pending), extracted
   * - C5
     - With the extracted core the top bench took 296 s under a full machine and ran out of its
       5-minute time-out at tt and ff_hot in a clean-clone run.
     - stops
     - A 10-minute time-out for the whole-channel benches (a simulator limit, no gate).
     - the CI run
     - top ran at every corner (4.8 / 15.6 / -6.3 %); .ci/run 23.4 minutes
   * - C6
     - The clean-clone CI ran 27.4 minutes (1926 s in another run), near its 30: trim, tempco
       and channel_change ran with trtol = 1 throughout (about 1.75 times the steps at each trip).
     - budget
     - trtol = 1 only where a run stopped without it (trim at 1 MOhm, ss_cold); the comparator's
       coarse trip sweep at 100 uV a step: the same figures at every corner and sample. With the
       model, the flow and their faults added (35 minutes), the project's rows are listed longest
       bench first (signoff starts the runs in the order of the rows), the model bench runs the
       whole channel beside its block runs, and the drawn blocks' configurations run beside the
       channel's.
     - the CI run
     - .ci/run 23.4 minutes on a clean clone of 7bb162e (the channel's rows 1223 s, its faults
       152 s)
   * - C7
     - The counter_cosim row's OSC is exactly 50 CLK periods, so its figure is 0 % at every corner
       and can't show the reciprocal count's one-clock quantisation.
     - minor
     - None in that bench: it checks the d_cosim link and the count's arithmetic (an edge lost or
       counted twice is 20 %); the quantisation is checked by the logic bench's reference model
       with OSC at CLK/2.5 and at 2.2 MHz.
     - row counter_cosim (``cosim``); row logic_bench
     - 0 % at each corner
   * - C8
     - signoff's own figure table (spec/values.csv) names the view 'schematic' for every row of the
       whole-channel configuration, also for benches that simulate the extracted core and mirror.
     - tool
     - tool: the sign-off command's label, not changed here. The datasheet and README take each
       bench's view from its run's netlist (cells.spice): extracted (mirror, osc_core).
     - ``make datasheet``
     - the views in doc/datasheet.md
   * - C9
     - The V2I's pass device carries about 0.92 nA more at its drain than at its source at 20 uA
       (tt; a substrate current): +46 ppm of the period at 10 k and +665 ppm at 1 M at tt,
       +1087 and +7316 ppm at ff_hot. It changes with R, so the trim leaves it: most of the
       trim row's 0.679 % at ff_hot (the model without it: 0.12 %).
     - minor
     - None yet: the trim row is met at every corner. A lower Vds on the pass device (a cascode
       under it) would take it out; not tried.
     - row trim_error (``trim``); the model bench's V2I runs
     - 0.065 / 0.170 / 0.679 %, extracted
   * - C10
     - The conversion's spread is set by the comparators' flicker noise (about 9 uV/sqrt(Hz) at
       1 Hz at the input), not by the V2I and mirror as the plan's budget had it.
     - minor
     - None needed: the spread is a fifth of its limit at the worst R.
     - row conversion_spread (``model``, an estimate from .noise)
     - 0.0043 / 0.0038 / 0.0045 % at 1 MOhm (model)
   * - C11
     - A slip inside one block (a mirror unit left out, a hysteresis device ten times too wide)
       moves the model's own block runs as much as the channel, so model_agreement cannot see it.
     - minor
     - The model's planted fault is a slip between the blocks: the channel's ISRC and ISNK wire
       estimates written in pF (tests/faults/channel_wire_pf.patch); inner slips are for the
       blocks' own rows.
     - row model_agreement (``model``, fault)
     - 0.018 / 0.011 / 0.002 % (model against the extracted channel); 1.40 % with the fault (tt)
   * - N1
     - The core draws 98 uA (tt) and 320 uA (ff_hot) with EN low: each comparator's diode-inverter
       load holds its node Y at mid-supply with no bias.
     - budget
     - The comparator's ENH input pulls its bias pin to VDD and holds Y, Z and OUT at rails:
       the core draws 0.023 uA (tt) and 0.038 uA (ff_hot) with ENH low (scratch run).
     - project row comparator_powerdown (``comparator``)
     - 2.0 / 1.4 / 3.6 nA a comparator, schematic
   * - N2
     - The transient stopped with 'timestep too small' when the latch regenerated at 1 MOhm
       (2 mV/us), and at node vdd at ss_cold with no decoupling.
     - stops
     - itl4 = 50 in the sign-off's options; 100 pF of on-chip decoupling (an estimate) in every
       bench that drives the supplies.
     - ``trim``, ``core_start`` at 1 MOhm at every corner
     - run (trim 0.065 / 0.170 / 0.679 %, extracted)
   * - N3
     - The counter's clock as an analog node cut the whole channel's time step to its edges
       (19357 time points in 20 us against 7359); d_cosim reported time reversals.
     - budget
     - A digital 10 MHz clock in the top bench (the cosim bench keeps the analog clock); the
       counter's time precision is 10 ns.
     - rows function_tt (``top``), counter_cosim (``cosim``)
     - counter_cosim 0 % at each corner; function_tt +4.8 %, extracted
   * - N4
     - The start-up transient stopped at the first comparator trip at reltol 1e-3, and with EN
       high while both supplies ramped.
     - stops
     - The start-up benches run at 1e-4 and raise EN 1 us after the ramp.
     - row startup and its two project rows
     - 32.8 / 37.5 / 13.3 us (each of the three cases), extracted
   * - C12
     - The top bench stopped at ff_hot with 'timestep too small' as EN first rose (3.401 us), once
       the logic had its mode and reference outputs: ngspice rejected a step across a logic
       event, and d_cosim cannot step back.
     - stops
     - The logic's output bridges with 5 ns edges in place of 2 ns; with the capacitive mode's
       gates the stop came back, and breakpoints at most 9 ns apart through the writes and the
       start (0 to 7 us) cleared it (scratch runs at ss_cold and ff_hot).
     - rows function_tt, function_all (``top``)
     - no figure (top ran out of its time-out at the three corners; +3.6 / +14.0 / -7.7 % in scratch runs of this tree)
   * - C13
     - The shorted-CS conversions (2 ms to the watchdog) took 660 s at a 20 ns step, and at a
       200 ns step stopped with a time reversal in the Icarus shim at the register writes.
     - budget
     - Breakpoints at most 9 ns apart through the writes and the start (0 to 7 us), 500 ns
       steps after; each conversion stops once its counts are read.
     - project row cap_bad_inputs (``cap_bad_inputs``)
     - n_good 0 / 0 / 0
   * - C14
     - The capacitive benches add about 100 minutes of runs to the channel's sign-off (the open
       CS's conversion alone 6.5 minutes at tt, its 3.7 us periods about 25 reversals of the whole
       channel): the clean-clone CI runs over its 30 minutes.
     - budget
     - None yet: ngspice's abstol 1e-12 and chgtol 1e-14 stopped the runs at node vdd, and reltol
       1e-3 stopped the start-up benches at the first trip. In that run top, trim at ff_hot and
       the capacitive conversions ran out of their time-outs (10 and 15 minutes), since raised to
       20 and 30 minutes, then all times three (patience 3) when a machine of 2.0 GHz cores ran
       tempco, the start-up benches and the core bench out of them (a simulator limit, no gate).
     - the CI run
     - 109 minutes (clean clone of 64e1027, 8 cores of 2.0 GHz)
   * - C15
     - Pad capacitance above 20 pF not excluded; gate code 00 not named a test code.
     - row
     - Bounded at 20 pF in the datasheet; code 00 named a test code, never for readings.
     - row v2i_stability (20 pF at the pad)
     - 69.09 / 73.84 / 63.36 deg, extracted (mirror), run of 64e1027
   * - C16
     - The mirror's NMOS pair as 80 um fingers in a ring: the middle 44 um of each finger over
       20 um from a p-tie (LU.b), three regions at y = -131 um; the kit's deck in drc passed it.
     - row
     - Four rows of 20 um fingers with p-tie strips between them, the farthest N+ 11 um from a
       tie. The kit's deck flags only a region wholly beyond: ``make latchup`` measures each part.
     - ``make latchup`` (in ``make test``, both drawn blocks); fault
       mirror_ptie_strips_missing; row mirror_bow
     - 0 parts beyond in mirror and osc_core, layout; mirror_bow 0.001368 / 0.002176 /
       0.007418 %, extracted (mirror); faults 2 of 2 (mirror); run of 1261568
   * - C17
     - With the pair redrawn the operating point failed in supply (tt, 3.6 V), core_reversals
       (tt), cap_supply and cap_supply_10p (ss_cold) and a trim sample: Newton steps drove the
       dump follower's rppd past its vmax, a singular matrix, then NaN.
     - stops
     - DUMP held at VCM in the .ic of supply, cap_supply, cap_supply_10p and core_reversals, as
       the follower holds it once settled (in the shared starts it stopped C-mode transients).
     - rows supply_sensitivity, conversion_spread, model_agreement, cap_supply_sensitivity,
       cap_supply_sensitivity_10p
     - supply_sensitivity 0.192 / 0.0957 / 0.394 %, model_agreement 0.0727 / 0.0642 / 0.0477 %,
       cap_supply_sensitivity_10p 0.0887 / 0.110 / 0.0786 %, extracted; run of 1261568
