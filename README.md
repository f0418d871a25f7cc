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
 OSC_D, CLK, EN, SEL request --> [jujora_counter.sv, 1.2 V] --> held SEL, n_per, n_clk, done, status
```

One block a file: `cir/` holds the hand-written SPICE subcircuits (`cir/channel.sp` is the level
above them, included by the benches), `rtl/` the counter, `tb/` its self-checking Icarus bench,
`benches/` the ngspice decks and the measurement script, `signoff/` the sign-off configuration and
the list of what is still open, `doc/` the design notes and the review table.

## Results

Figures from `signoff run signoff/jujora.toml` of this tree (a clean clone, `.ci/run`), all
**schematic** (no block is drawn yet: every cell is simulated from its SPICE netlist with estimated
wire loads), except the logic rows (Icarus) and the model rows (not built). Corners: tt (3.3 V,
27 C), ss_cold (ss, 2.7 V, -40 C, passives wcs), ff_hot (ff, 3.6 V, 85 C, passives bcs). The
sign-off's verdict is SIGNOFF OPEN: everything that fails stands in `signoff/pending`.

The specification's rows:

| row | what | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|---|
| function_tt | resistance read at 10 kOhm through the mux, untrimmed, counter through d_cosim | +-5 % | +4.4 % |  |  | top | met |
| function_all | the same conversion at every corner | +-20 % | +4.4 % | +15.2 % | -6.3 % | top | met |
| trim_error | error at 10 k and 100 k after a two-point trim at 1 k and 1 M | <= 1 % | 0.93 % | 0.82 % | **1.52 %** | trim | **missed at ff_hot** (pending) |
| trim_error_mismatch | the same, 5 fixed-seed mismatch samples | <= 1 % | 0.89..0.94 % |  |  | trim | met |
| leakage | off-channel and pad leakage into the selected input | <= 0.5 nA |  |  | 0.036 nA | leakage | met |
| supply_sensitivity | period change at 100 k over 2.7..3.6 V | <= 0.5 % | 0.24 % | 0.13 % | 0.48 % | supply | met |
| temperature_drift | untrimmed period change at 100 k, -40..85 C | <= 1 % | 0.13 % | 0.25 % | 0.21 % | tempco | met |
| temperature_drift_mismatch | the same, 5 fixed-seed mismatch samples | <= 1 % | 0.25..0.65 % |  |  | tempco | met |
| v2i_offset_sigma | V2I offset, 1 sigma of 30 samples | <= 2 mV | 0.57 mV |  |  | v2i_offset | met |
| supply_current | VDD current at 3.3 V, 27 C, 100 kOhm | <= 1 mA | 0.415 mA |  |  | idd | met |
| v2i_stability | V2I loop phase margin, worst over 1 k..1 M | >= 60 deg | 69.1 | 73.8 | 63.4 | v2i_loop | met |
| integrator_stability | integrator OTA phase margin | >= 60 deg | 64.0 | 64.8 | 62.7 | integ_loop | met |
| dump_stability | dump follower phase margin, sourcing and sinking | >= 60 deg | 73.7 | 61.9 | 75.4 | dump_loop | met |
| startup | end of a slow supply ramp to a period within 1 %, 10 kOhm | <= 100 us | 28.2 us | 37.8 us | 14.4 us | startup | met |
| conversion_spread | 1-sigma spread of a 250 ms conversion (model, .noise) | <= 0.02 % |  |  |  | model | **not built** (pending) |
| model_agreement | model against transistors at 10 kOhm | <= 0.5 % |  |  |  | model | **not built** (pending) |
| stretch_100ohm | error after the trim down to 100 Ohm (model; stretch) | <= 1 % |  |  |  | model | not built; gates nothing |
| logic_bench | failed checks of the counter's self-checking bench (Icarus) | 0 | 0 |  |  | logic | met |
| logic_reset | outputs unknown after reset (Icarus) | 0 | 0 |  |  | logic | met |
| flow_violations, flow_setup, flow_hold | the counter through the stock OpenROAD flow | 0, >= 0 ns |  |  |  | flow | **not built** (pending) |

The project's own rows (from the design review, `doc/design_review.rst`):

| row | what | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|---|
| comparator_delay_slope | 4 x [td(0.2 V/us) - td(2 V/us)] | <= 10 ns | **52.9 ns** | **57.2 ns** | **49.0 ns** | comparator | **missed** (pending) |
| comparator_hysteresis | static hysteresis | <= 1.5 mV | 1.10 mV | 0.92 mV | 0.93 mV | comparator | met |
| core_period | osc_core at 10 kOhm against alpha R | +-3 % | **+4.37 %** |  |  | core | **missed** (pending) |
| core_start_ramp, _period, _watchdog | core from EN: highest ramp, first period, first edge at 1 M | <= 1.6 V, <= 10 %, <= 500 us | 1.32 V / 0.004 % / 126 us | 1.34 V / 0.001 % / 152 us | 1.31 V / 0.009 % / 108 us | core_start | met |
| channel_change | 1 k -> 1 M: mirror output within 1 % | <= 500 us | 57.3 us | 58.5 us | 56.6 us | channel_change | met |
| startup_fast, startup_gate_high | fast ramp; fast ramp with the pass gate at VDD | <= 100 us | 28.2 / 28.2 us | 37.8 / 37.8 us | 14.4 / 14.4 us | startup_* | met |
| v2i_release, v2i_hold_gate | pad error with the hold released; gate with EN low | <= 1 mV, <= 50 mV | 0.047 / 0.0001 mV | 0.028 / 0.0000 mV | 0.29 / 0.0007 mV | v2i_hold | met |
| v2i_slew, v2i_short, v2i_ring | gate slew; shorted pad; peak after 1 M -> 1 k | >= 1 V/us, <= 0.5 mA, <= 0.5 mA | 1.78 / 0.27 / 0.20 | 1.10 / 0.16 / 0.20 | 2.44 / 0.38 / 0.20 | v2i_drive | met |
| mirror_bow | ratio bow at 10 k and 100 k | <= 0.15 % | 0.013 % | 0.005 % | 0.027 % | mirror | met |
| lshift_dn_high, lshift_dn_low | OSC_D high and low time at 2.2 MHz | >= 150 ns | 227.5 / 227.1 ns | 227.7 / 226.9 ns | 227.4 / 227.1 ns | lshift | met |
| counter_cosim | counter through d_cosim on a known 200 kHz OSC | +-0.5 % | 0 % | 0 % | 0 % | cosim | met |

## Set-up and use

The project needs, on the machine: `signoff` (the sign-off command), ngspice 45 (with XSPICE's
d_cosim and its Icarus bridge ivlng.so), Icarus Verilog 13, Python 3 and GNU make, and the IHP
SG13G2 kit under `$PDK_ROOT`. `signoff` judges every row of the specification; its last line is
the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that fails stands
in `signoff/pending`).

On a fresh clone, two commands do all the set-up:

    make convert      # the main job: the whole channel as transistors converts the 10 kOhm sensor
                      # at the typical corner, the counter acting through d_cosim; prints r_err_pct
    .ci/run           # the tests: installs what is missing, then `make test` (measurement and
                      # logic tests, then `signoff run` on each configuration in signoff/)

While designing, one bench at one corner: `signoff sim signoff/jujora.toml BENCH --corner tt`.
