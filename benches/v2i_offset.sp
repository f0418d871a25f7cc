v2i_offset: input offset of the V2I, signed, in mV: one mismatch sample a run
* Offset = V(pad) - VREF in the closed loop at 10 kOhm (channel 1 of the mux, 20 pF at the pad),
* from the operating point: the mux's sense switch and VREF's 10 kOhm carry no current, so this
* is the OTA's input-referred offset plus the loop's finite-gain error (about 0.04 mV at tt,
* from the v2i_loop bench's operating points). The V2I with the mux, the bias block, the mirror
* as the DRAIN load and EN through lshift_up, as in the channel.
* EN high from the start
VENS en_s 0 {vddd}
.include $ROOT/benches/v2i_fixture.inc
.control
op
let vos_mv = 1000 * (v(in1) - v(vref))
* the operating point is a closed, released loop only if the sensor carries its 20 uA
let i_sensor_ua = 1e6 * v(in1) / 10k
print vos_mv i_sensor_ua
.endc
.end
