Design review table
===================

Each finding of the reviews of the channel's plan (R1..R11) and of its first cuts (R12..R23),
each case found later (C1, N1..N4), with its failing case, its severity, the fix or the reason for
none, and the bench, row or test that covers it with its figure now. Severity: *stops* (the
channel does not work), *row* (a row of the specification fails), *budget* (a budget line is over,
no row fails through it alone), *plan* (a wrong figure or formula in the plan).

Figures are from the sign-off run ``signoff run signoff/jujora.toml`` of this tree (a clean clone through .ci/run, 2026-12-22),
schematic (no block is drawn yet), given as tt / ss_cold / ff_hot where a row runs at the three
corners. "Pending" means that the row stands in ``signoff/pending`` with that figure.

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
     - 61.9 deg at ss_cold (73.7 / 61.9 / 75.4)
   * - R2
     - The budget counted comparator delay once and leakage at a tenth.
     - plan
     - T = alpha R + 2 (td_H + td_L) + 4 Cint / Gm; leakage referred to the input. The budget
       is the plan's; the rows judge the result.
     - row trim_error (``trim``)
     - 0.93 / 0.82 / 1.52 % (pending at ff_hot)
   * - R3
     - A slope-independent comparator delay cannot be had.
     - plan
     - The budget bounds 4 x [td(0.2 V/us) - td(2 V/us)] <= 10 ns; the comparator bench sweeps
       four slopes.
     - project row comparator_delay_slope (``comparator``)
     - 52.9 / 57.2 / 49.0 ns (pending: see R12)
   * - R4
     - The V2I's Miller slew (0.02..0.05 V/us) eats the start-up row.
     - row
     - A proportional slew boost (no comparator, dead zones), the gate held at VSS until the
       bias is up; the start-up benches start the gate low and high.
     - project row v2i_slew (``v2i_drive``); row startup and project rows startup_fast,
       startup_gate_high
     - 1.78 / 1.10 / 2.44 V/us; 28.2 / 37.8 / 14.4 us (each of the three cases)
   * - R5
     - A channel change from 1 k to 1 M starves the integrator for 20..45 us.
     - row
     - Break-before-make mux; the counter waits >= 0.5 ms after any SEL or EN change, drops the
       first period and holds SEL while busy.
     - project row channel_change (``channel_change``); the logic bench's cases
     - 57.3 / 58.5 / 56.6 us
   * - R6
     - The counter hung when OSC stopped; a shorted sensor drew milliamperes.
     - stops
     - A 2 ms no-edge watchdog (status no_osc), over_range, saturating counts; the V2I's replica
       clamp on a shorted pad.
     - rows logic_bench and logic_reset (``logic``: OSC stuck low and high, stopping mid-gate, at
       CLK/2.5); project row v2i_short (``v2i_drive``)
     - failures 0, reset_x 0; i_short 0.27 / 0.16 / 0.38 mA
   * - R7
     - The mirror's mismatch error drifts as 1/T in weak inversion (1.7 % at 1 sigma with
       100 um2 units).
     - row
     - PMOS units 1040 um2, NMOS units 2052 um2, each a separate instance.
     - row temperature_drift_mismatch (``tempco``, 5 fixed-seed samples)
     - 0.25..0.65 % over 5 samples at tt
   * - R8
     - Comparator hysteresis adds to dV and drifts with temperature.
     - row
     - Hysteresis of about 1 mV; both comparators take the ramp on the same input.
     - project row comparator_hysteresis (``comparator``)
     - 1.10 / 0.92 / 0.93 mV
   * - R9
     - OSC could outrun the counter's synchroniser.
     - row
     - CLK fixed at 10 MHz; lshift_dn holds OSC_D's high and low times.
     - project rows lshift_dn_high, lshift_dn_low (``lshift``, 2.2 MHz)
     - high 227.5 / 227.7 / 227.4 ns, low 227.1 / 226.9 / 227.1 ns
   * - R10
     - The mirror cannot stay in one inversion regime over three decades.
     - row
     - Weak inversion at the 20 uA unit current (PMOS W/L 154, NMOS W/L 70); every copy a
       mirror device and a cascode, so each output sees Vsd = Vsg at every current.
     - project row mirror_bow (``mirror``)
     - 0.013 / 0.005 / 0.027 %
   * - R11
     - The benches as planned would not fit a 30-minute CI.
     - budget
     - A 25 us gate code for benches; trim from a settled state, two whole periods a point.
     - the CI run
     - the whole sign-off in 17 minutes on 8 cores (.ci/run on a clean clone); no run over 5 minutes (the longest 4.8, a trim sample under full load; trim and tempco may take 10)
   * - R12
     - The period's offset moves with the ramp: +0.81 % at 10 k after the trim, from the
       comparator chain (4 x [td(0.2) - td(2)] = 41..53 ns).
     - row
     - Not fixed yet: the comparator's node Z (the first output inverter at its switching
       point) is to be rebuilt with stages fast against the 2 V/us ramp. The integrator's Gm
       was raised (R20).
     - project rows comparator_delay_slope, core_period; row trim_error
     - 52.9 / 57.2 / 49.0 ns; +4.37 % at tt (pending); 0.93 / 0.82 / 1.52 % (pending at ff_hot) (pending where missed)
   * - R13
     - The weak-inversion mirror stops the transient ('timestep too small') at 100 k and 1 M.
     - stops
     - rshunt = 1e12, abstol = 1e-14, chgtol = 1e-16 (and itl4 = 50, see N2) in the sign-off's
       ngspice options; rshunt's 1 pA/V counts in the leakage figure.
     - ``trim`` at 1 MOhm, ``channel_change``, ``core_start`` at 1 MOhm
     - all run at every corner (0.93 / 0.82 / 1.52 % (pending at ff_hot))
   * - R14
     - A 0.5 ms wait at 10 k is a hundred periods: a whole-channel bench over 5 minutes.
     - budget
     - The bench gate code 00 has a 50 us settling wait beside the 0.5 ms of use; the top bench
       gives the counter a digital clock (N3) and runs at reltol 1e-3.
     - ``top`` (rows function_tt, function_all)
     - function_tt +4.4 % at tt; each top run about 3 minutes
   * - R15
     - The V2I never released the pass gate: BD at 48..109 mV, no sensor current at any corner.
     - stops
     - The bias detector's pull-down has its gate at VSS (a gate-off device matched to the bias
       output's leakage); BD reset with ENH low.
     - project rows v2i_release, v2i_hold_gate (``v2i_hold``)
     - pad error 0.047 / 0.028 / 0.29 mV; gate with EN low under 0.001 mV
   * - R16
     - The core started with Cint charged to the supply: ramp kicked above VDD, first period
       3..4 times long, first gap at 1 M near the 2 ms watchdog.
     - stops
     - Cint shorted and the latch held reset until RUN, about 2 us after the bias is up.
     - project rows core_start_ramp, core_start_period, core_start_watchdog (``core_start``,
       10 k and 1 M)
     - ramp 1.32 / 1.34 / 1.31 V; first period within 0.01 %; first edge at 1 M 126 / 152 / 108 us
   * - R17
     - The V2I's slew boost rang after a channel change (gate 1.4..2.1 V p-p, sensor current up to
       1.03 mA).
     - row
     - A proportional boost with dead zones, RZ 10 kOhm, a shorted-pad detector against VSS with
       anti-windup.
     - project row v2i_ring (``v2i_drive``, 1 MOhm -> 1 kOhm)
     - 0.198 / 0.198 / 0.199 mA
   * - R18
     - Comparator hysteresis moves with temperature and supply, over 1.5 mV at two crossings.
     - row
     - Not fixed yet: a hysteresis set by a ratio to the pair goes with the comparator's
       redesign (R12). The crossings have not been run.
     - project row comparator_hysteresis at the three corners; ``crossings`` in pending
     - 1.10 / 0.92 / 0.93 mV
   * - R19
     - Each comparator draws 90..187 uA against a 100 uA budget.
     - budget
     - Not fixed yet: goes with R12.
     - row supply_current (``idd``)
     - 0.415 mA at tt (row limit 1 mA)
   * - R20
     - The integrator's Gm was a third of its design value; GBW 26 MHz, gain under 60 dB at
       corners.
     - row
     - Input pair at W/L 400 near weak inversion: GBW 40.5 MHz, gain 67.2 dB at tt (integ_loop).
     - row integrator_stability (``integ_loop``)
     - PM 64.0 / 64.8 / 62.7 deg
   * - R21
     - The plan's formula left out the summing node's step 4 Cint / Gm (190 ns at 10 k).
     - plan
     - The formula carries it (``doc/design-notes.md``); Gm raised (R20).
     - project row core_period (``core``, tt)
     - +4.37 % at tt (pending)
   * - R22
     - The sink's ratio mismatch (0.65 % sigma) is over its 0.4 % line.
     - budget
     - Not fixed yet: larger NMOS units or a chopped sink pair. No mismatch run of the mirror
       bench yet.
     - rows trim_error_mismatch, temperature_drift_mismatch (5 samples)
     - 0.93 / 0.82 / 1.52 % (pending at ff_hot)M; 0.25..0.65 % over 5 samples at tt
   * - R23
     - function_all has little room at ss_cold (+17.4 % untrimmed).
     - row
     - The integrator's step shortened (R20); the comparator's delay goes with R12.
     - row function_all (``top``)
     - +4.4 / +15.2 / -6.3 %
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
   * - N1
     - The core draws 98 uA (tt) and 320 uA (ff_hot) with EN low: each comparator's diode-inverter
       load holds its node Y at mid-supply with no bias.
     - budget
     - Not fixed yet: the comparator needs a power-down; goes with its redesign (R12, R19).
     - ``comparator_powerdown`` in pending
     - 98 / 320 uA (scratch operating point)
   * - N2
     - The transient stopped with 'timestep too small' when the latch regenerated at 1 MOhm
       (2 mV/us), and at node vdd at ss_cold with no decoupling.
     - stops
     - itl4 = 50 in the sign-off's options; 100 pF of on-chip decoupling (an estimate) in every
       bench that drives the supplies.
     - ``trim``, ``core_start`` at 1 MOhm at every corner
     - run (0.93 / 0.82 / 1.52 % (pending at ff_hot))
   * - N3
     - The counter's clock as an analog node cut the whole channel's time step to its edges
       (19357 time points in 20 us against 7359); d_cosim reported time reversals.
     - budget
     - A digital 10 MHz clock in the top bench (the cosim bench keeps the analog clock); the
       counter's time precision is 10 ns.
     - rows function_tt (``top``), counter_cosim (``cosim``)
     - counter_cosim 0 % at each corner; function_tt +4.4 %
   * - N4
     - The start-up transient stopped at the first comparator trip at reltol 1e-3, and with EN
       high while both supplies ramped.
     - stops
     - The start-up benches run at 1e-4 and raise EN 1 us after the ramp.
     - row startup and its two project rows
     - 28.2 / 37.8 / 14.4 us (each of the three cases)
