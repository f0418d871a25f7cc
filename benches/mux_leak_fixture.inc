* mux_leak_fixture.inc: mux4 (XDUT) as the leakage benches hold it, from VDD: channel 1 selected
* (S1H low, S0H high, ENH high, REFH low), FORCE and SENSE held at VREF (0.2 V) by the sources VF and VS
* in place of the V2I, the selected pad IN1 with only its 20 pF, the other pads with their
* sensors (1 k, 100 k, 1 M) and 20 pF each. Included by benches/leakage.sp and model/leakage.sp.
VDD vdd 0 {vdd}
* control levels at VDD level: channel 1 (S1H low, S0H high), enabled
VEN enh 0 {vdd}
VS1 s1h 0 0
VS0 s0h 0 {vdd}
* the reference RREF not selected (REFH low)
VREFH refh 0 0
* the V2I's stand-ins: FORCE and SENSE at 0.2 V
VF force 0 0.2
VS sense 0 0.2
XDUT in0 in1 in2 in3 force sense s1h s0h enh refh vdd 0 mux4
* selected pad: no sensor, the pad's 20 pF only
C1 in1 0 20p
* the other pads with their sensors
R0 in0 0 1k
C0 in0 0 20p
R2 in2 0 100k
C2 in2 0 20p
R3 in3 0 1Meg
C3 in3 0 20p
