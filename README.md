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

RESULTS_TABLE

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
