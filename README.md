# Jujora: a resistance-to-digital channel on IHP SG13G2

Jujora reads a metal-oxide (MOX) gas sensor of 1 kOhm to 1 MOhm through a four-way analog input
mux and gives a microcontroller its resistance as two counts, within 1 % after a two-point trim.
It is built with the sg13_hv devices of IHP SG13G2 for supplies of 2.7 to 3.6 V and temperatures of
-40 to 85 C. The technique is the resistor-controlled oscillator with the sensor outside the loop
("Oscillator-Based CMOS Readout Interfaces for Gas Sensing Applications", chapters 3 and 4): the
sensor is held at VREF = 0.2 V, its current VREF/R is mirrored 10:1 into an integrator whose
current two comparators and a latch reverse between VL = 0.8 V and VH = 1.3 V, so the period is
T = 2 Cint (VH - VL) R / (0.1 VREF) = 0.5 ns/Ohm x R, from 0.5 us at 1 kOhm to 0.5 ms at 1 MOhm. A
reciprocal counter times a whole number of periods against a 10 MHz clock.

## Block diagram

```
 IN0..IN3 --[mux4: pad clamps, force + sense switches]--FORCE--[v2i pass NMOS]--DRAIN--[mirror]
                                  \--SENSE--[v2i OTA -]      VREF--[v2i OTA +]     |ISRC |ISNK
 VCM, VH, VL (gates only) -----------------------------------------------> [osc_core]
   osc_core = integ_ota + Cint 10 pF + comparator x2 + latch_steer + dump_buf ---> OSC (VDD)
 [bias] self-biased, EN ---> every OTA, comparator, follower
 SEL1:0, EN (1.2 V) --[lshift_up]--> mux4, bias, v2i     OSC --[lshift_dn]--> OSC_D (1.2 V)
 OSC_D, CLK, APB3 --> [jujora_digital.sv, 1.2 V: registers + jujora_counter.sv] --> EN, held SEL, irq
```

One block a file: `cir/` holds the hand-written SPICE subcircuits (`cir/channel.sp` is the level
above them, included by the benches), `rtl/` the logic (the APB3 registers, the counter and the
top that joins them), `tb/` their self-checking Icarus benches and the top bench's microcontroller,
`benches/` the ngspice decks and the measurement script, `flow/` the script and configuration that
take the logic through the stock OpenROAD flow, `signoff/` the sign-off configuration and the list
of what is still open, `doc/` the design notes, the review table and the crossings, `layout/` the
Magic Tcl scripts of the drawn mirror and oscillator core.

## Results

Figures from the clean-clone run of this tree (`.ci/run`, 27.4 minutes on 8 cores, which runs `signoff run` on
signoff/jujora.toml, signoff/mirror.toml and signoff/osc_core.toml). Views: **extracted** means
that the bench simulated the drawn mirror and oscillator core from their extracted layouts
(capacitance only, `make extract`), every other block from its SPICE netlist; **schematic** means
that the bench holds neither drawn block and simulated its blocks from their SPICE netlists. Every
bench that holds the mirror or the core (top, trim, supply, tempco, idd, the start-up benches,
core, core_start, channel_change, mirror, v2i_loop, v2i_offset, v2i_drive) simulates them
extracted. The logic rows run in Icarus; the model rows are not built. Corners: tt (3.3 V, 27 C),
ss_cold (ss, 2.7 V, -40 C, passives wcs), ff_hot (ff, 3.6 V, 85 C, passives bcs). The sign-off's
verdict is SIGNOFF OPEN: everything that fails stands in `signoff/pending`.

The specification's rows:

| row | what | limit | tt | ss_cold | ff_hot | bench, view | status |
|---|---|---|---|---|---|---|---|
| function_tt | resistance read at 10 kOhm through the mux, untrimmed, counter through d_cosim | +-5 % | +4.8 % |  |  | top, extracted | met |
| function_all | the same conversion at every corner | +-20 % | +4.8 % | +15.6 % | -6.3 % | top, extracted | met |
| trim_error | error at 10 k and 100 k after a two-point trim at 1 k and 1 M | <= 1 % | 0.065 % | 0.170 % | 0.679 % | trim, extracted | met |
| trim_error_mismatch | the same, 5 fixed-seed mismatch samples | <= 1 % | 0.056..0.102 % |  |  | trim, extracted | met |
| leakage | off-channel and pad leakage into the selected input | <= 0.5 nA |  |  | 0.036 nA | leakage, schematic | met |
| supply_sensitivity | period change at 100 k over 2.7..3.6 V | <= 0.5 % | 0.185 % | 0.092 % | 0.381 % | supply, extracted | met |
| temperature_drift | untrimmed period change at 100 k, -40..85 C | <= 1 % | 0.119 % | 0.008 % | 0.404 % | tempco, extracted | met |
| temperature_drift_mismatch | the same, 5 fixed-seed mismatch samples | <= 1 % | 0.052..0.266 % |  |  | tempco, extracted | met |
| v2i_offset_sigma | V2I offset, 1 sigma of 30 samples | <= 2 mV | 0.564 mV |  |  | v2i_offset, extracted | met |
| supply_current | VDD current at 3.3 V, 27 C, 100 kOhm | <= 1 mA | 0.346 mA |  |  | idd, extracted | met |
| v2i_stability | V2I loop phase margin, worst over 1 k..1 M | >= 60 deg | 69.1 | 73.9 | 63.4 | v2i_loop, extracted | met |
| integrator_stability | integrator OTA phase margin | >= 60 deg | 63.5 | 64.4 | 62.3 | integ_loop, schematic | met |
| dump_stability | dump follower phase margin, sourcing and sinking | >= 60 deg | 73.7 | 62.0 | 75.5 | dump_loop, schematic | met |
| startup | end of a slow supply ramp to a period within 1 %, 10 kOhm | <= 100 us | 32.8 us | 37.5 us | 13.3 us | startup, extracted | met |
| conversion_spread | 1-sigma spread of a 250 ms conversion (model, .noise) | <= 0.02 % |  |  |  | model | **not built** (pending) |
| model_agreement | model against transistors at 10 kOhm | <= 0.5 % |  |  |  | model | **not built** (pending) |
| stretch_100ohm | error after the trim down to 100 Ohm (model; stretch) | <= 1 % |  |  |  | model | not built; gates nothing |
| logic_bench | failed checks of the logic's self-checking benches (the counter's, and jujora_digital's around its reference model) | 0 | 0 |  |  | logic, Icarus | met |
| logic_reset | outputs and register reads unknown after reset | 0 | 0 |  |  | logic, Icarus | met |
| flow_violations, flow_setup, flow_hold | jujora_digital through the stock OpenROAD flow: routing and DRC violations; worst setup and hold slack at the slow and fast corners, 5 % derate | 0, >= 0 ns | 0 / +9.71 ns / +0.10 ns |  |  | flow, routed layout | met (a `signoff sim` run, not yet a clean-clone run) |

The project's own rows (from the design review, `doc/design_review.rst`):

| row | what | limit | tt | ss_cold | ff_hot | bench, view | status |
|---|---|---|---|---|---|---|---|
| comparator_delay_slope | 4 x [td(0.2 V/us) - td(2 V/us)] | <= 10 ns | 5.95 ns | 6.25 ns | 6.10 ns | comparator, schematic | met |
| comparator_hysteresis | static hysteresis | <= 1.5 mV | 0.57 mV | 0.53 mV | 0.63 mV | comparator, schematic | met |
| comparator_current | one comparator's current, largest over its trip | <= 100 uA | 63.5 uA | 36.7 uA | 93.5 uA | comparator, schematic | met |
| comparator_powerdown | one comparator with ENH low | <= 1000 nA | 2.0 nA | 1.4 nA | 3.6 nA | comparator, schematic | met |
| integrator_gain | OTA gain, least of VCM and the ramp 0.1 V beyond each threshold | >= 60 dB | 65.4 dB | 65.6 dB | 64.3 dB | integ_loop, schematic | met |
| core_period | osc_core at 10 kOhm against alpha R | +-3 % | **+4.64 %** |  |  | core, extracted | **missed** (pending) |
| core_start_ramp, _period, _watchdog | core from EN: highest ramp, first period, first edge at 1 M | <= 1.6 V, <= 10 %, <= 500 us | 1.323 V / 0.0003 % / 124 us | 1.318 V / 0.006 % / 135 us | 1.327 V / 0.006 % / 113 us | core_start, extracted | met |
| channel_change | 1 k -> 1 M: the mirror's currents within 1 % | <= 500 us | 111 us | 57 us | 154 us | channel_change, extracted | met |
| startup_fast, startup_gate_high | fast ramp; fast ramp with the pass gate at VDD | <= 100 us | 32.8 / 32.8 us | 37.5 / 37.4 us | 13.3 / 13.3 us | startup_*, extracted | met |
| v2i_release, v2i_hold_gate | pad error with the hold released; gate with EN low | <= 1 mV, <= 50 mV | 0.047 / 0.0001 mV | 0.028 / 0.0000 mV | 0.29 / 0.0007 mV | v2i_hold, schematic | met |
| v2i_slew, v2i_short, v2i_ring | gate slew; shorted pad; peak after 1 M -> 1 k | >= 1 V/us, <= 0.5 mA, <= 0.5 mA | 1.77 / 0.27 / 0.20 | 1.10 / 0.16 / 0.20 | 2.42 / 0.38 / 0.20 | v2i_drive, extracted | met |
| mirror_bow | ratio bow at 10 k and 100 k | <= 0.15 % | 0.056 % | 0.046 % | 0.055 % | mirror, extracted | met |
| mirror_mismatch | ratio error the period sees, sigma of 5 samples | <= 0.4 % | 0.174 % |  |  | mirror, extracted | met |
| lshift_dn_high, lshift_dn_low | OSC_D high and low time at 2.2 MHz | >= 150 ns | 227.5 / 227.1 ns | 227.7 / 226.9 ns | 227.4 / 227.1 ns | lshift, schematic | met |
| counter_cosim | counter through d_cosim on a known 200 kHz OSC | +-0.5 % | 0 % | 0 % | 0 % | cosim, schematic | met |

The drawn blocks, each in a configuration of its own (kind analog): the mirror
(`layout/mirror.tcl`, 112,870 um2; DRC zero, LVS match, bow 0.0015 / 0.0022 / 0.0074 % extracted with no rshunt,
`signoff/mirror.toml`: SIGNOFF PASS) and the oscillator core (`layout/osc_core.tcl`, 55,624 um2; DRC
zero, LVS match, core_period +4.64 % extracted, `signoff/osc_core.toml`: SIGNOFF OPEN). Pictures:
`doc/mirror_layout.png`, `doc/osc_core_layout.png`. The blocks at the crossings of supply,
temperature and process beyond the three corners: `doc/crossings.md` (`make crossings`, outside CI).

## Logic

The channel's logic (`rtl/jujora_digital.sv`, 1.2 V domain, CLK = PCLK = 10 MHz) is an APB3 slave
(`rtl/jujora_regs.sv`) above the reciprocal counter (`rtl/jujora_counter.sv`). A microcontroller
enables the channel and picks its input and gate code, starts a conversion, and reads the status
and the two counts, R = n_clk x 100 ns / (n_per x 0.5 ns/Ohm) before the trim; the done interrupt
`irq` tells it that a result is there. The logic drives the channel's EN (from CTRL.EN) and SEL
(the counter's held select, which follows CTRL.CHAN only between conversions). No wait states
(PREADY high); an undefined or unaligned address reads 0 with PSLVERR, and a write to a read-only
register is ignored with PSLVERR. Its self-checking bench (`tb/jujora_digital_tb.sv`) checks every
register read over APB against a reference model of the counter written in the bench, and runs a
reset test (`make logic-bench`, with the counter's own bench: failures 0, reset_x 0, about 25 s).
The top bench runs it in ngspice through d_cosim, driven over APB by a bench-side microcontroller
(`tb/jujora_top_host.sv`). `flow/run.sh` (`make flow`) takes it through the stock OpenROAD flow
for ihp-sg13g2 at 10 MHz, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a
5 % derate, and through the flow's KLayout DRC with the kit's density rules: a 199.6 x 199.6 um
block, 874 cells after synthesis, no violation, worst setup slack +9.71 ns (the 10 ns bound of the
asynchronous OSC_D into its synchroniser) and hold slack +0.10 ns, in about 2.7 minutes on 2 cores
(`signoff sim` run, tt).

| address | register | access | fields (reset value 0 throughout) |
|---|---|---|---|
| 0x00 | CTRL | read/write | [0] EN; [1] START (write 1 to begin a conversion, reads 0, ignored while busy); [5:4] CHAN; [9:8] GATE: 00 = 25 us after a 50 us wait (benches), 01 = 2.5 ms, 10 = 25 ms, 11 = 250 ms, each after 0.5 ms |
| 0x04 | STATUS | read-only | [0] BUSY; [1] DONE; [3:2] CODE: 00 ok, 01 no_osc, 10 over_range, 11 overflow; [5:4] SEL, the held channel |
| 0x08 | N_PER | read-only | [19:0] whole OSC periods counted |
| 0x0C | N_CLK | read-only | [23:0] CLK periods over them (both held from DONE to the next START) |
| 0x10 | INT_STATUS | read/write 1 to clear | [0] DONE_IF, set at the end of each conversion (an end wins over a clear on the same CLK) |
| 0x14 | INT_ENABLE | read/write | [0] DONE_IE; irq = DONE_IF and DONE_IE |

## Set-up and use

The project needs, on the machine: `signoff` (the sign-off command), ngspice 45 (with XSPICE's
d_cosim and its Icarus bridge ivlng.so), Icarus Verilog 13, Magic, Netgen and KLayout (the drawn
blocks), the OpenROAD flow scripts at `$FLOW_HOME` with OpenROAD and Yosys (its slang front end
built in; the logic's flow), Python 3 and GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` judges every row of the specification; its last line is
the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that fails stands
in `signoff/pending`).

On a fresh clone, two commands do all the set-up:

    make convert      # the main job: the whole channel as transistors converts the 10 kOhm sensor
                      # at the typical corner, its logic acting through d_cosim; prints r_err_pct
    .ci/run           # the tests: installs what is missing, then `make test` (measurement and
                      # logic tests, then `signoff run` on each configuration in signoff/)

While designing, one bench at one corner: `signoff sim signoff/jujora.toml BENCH --corner tt`.
