v2i_hold: the V2I holds the pass gate at VSS with EN low and lets go of it once the bias is up
* Design review R15: the bias detector never rose, so the gate was held at VSS at every corner.
* The V2I with its neighbours as in the channel: the mux (channel 1 selected, 10 kOhm with 20 pF
* on its pad, the other pads with their sensors), the bias block (its other outputs loaded by
* diode-connected PMOS as their consumers are), the mirror as the DRAIN load (its outputs into
* VCM through 1 kOhm, as the core's summing node and dump hold them), EN through lshift_up.
* VREF comes through 10 kOhm. A transient: the supply is up from the start, EN rises at 5 us.
* Prints gate_off_mv (pass gate, EN low) and bd_off_v (bias detector, bias down) at 4.5 us;
* pad_err_mv = |V(pad) - VREF|, bd_on_v and i_sensor_ua averaged over 90..100 us.
* EN from a 1.2 V logic output: rises at 5 us
VENS en_s 0 PWL(0 0 5u 0 5.002u {vddd})
.include $ROOT/benches/v2i_fixture.inc
.save v(in1) v(vref) v(xv2i.gate) v(xv2i.xota.bd)
.control
tran 20n 100u
meas tran gate_off avg v(xv2i.gate) from=4u to=4.5u
meas tran bd_off avg v(xv2i.xota.bd) from=4u to=4.5u
meas tran bd_on avg v(xv2i.xota.bd) from=90u to=100u
meas tran pad_avg avg v(in1) from=90u to=100u
meas tran vref_avg avg v(vref) from=90u to=100u
let gate_off_mv = 1000 * abs(gate_off)
let bd_off_v = bd_off
let bd_on_v = bd_on
let pad_err_mv = 1000 * abs(pad_avg - vref_avg)
let i_sensor_ua = 1e6 * pad_avg / 10k
print gate_off_mv bd_off_v bd_on_v pad_err_mv i_sensor_ua
wrdata hold.txt v(in1) v(xv2i.gate)
.endc
.end
