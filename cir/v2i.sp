* v2i: the voltage-to-current stage: v2i_ota drives the pass NMOS that holds the selected sensor
* at VREF and passes its current I = VREF/R into the mirror.
*
* Ports: VREF   reference, 0.2 V, gates only
*        SENSE  the selected pad through the mux's sense switch (no current)
*        FORCE  the selected pad through the mux's force switch (the sensor current)
*        DRAIN  into the mirror's input
*        IB     bias: the bias block sinks about 5 uA out of this pin
*        ENH    enable at VDD level: the pass gate is held at VSS while it is low
*        VDD VSS
*
* Pass NMOS, 20u/1u (W/L 20): it carries 200 nA .. 200 uA with its source at 0.2 V and its drain
* at the mirror's input (about 1 V at 2.7 V and 200 uA). At 200 uA it needs its gate at 1.35 V
* (tt) .. 1.41 V (ss_cold) (schematic, scratch runs of one device), which leaves the OTA's output
* more than 1 V below VDD at 2.7 V and the device in saturation at 0.77 V drain-source; at
* 200 nA it is in weak inversion, where its transconductance (about 6 uS, which with the 20 pF
* pad sets the loop's pad pole near 60 kHz) goes with the current, not the size. L = 1 um
* keeps its drain current flat against the mirror's input voltage; its gate (about 50 fF) is
* small against the OTA's 5.5 pF Miller capacitor.
*
* Shorted-pad clamp (design review R6): a shorted pad holds SENSE at VSS, the OTA's rising boost
* stays on and the gate would run to the rail. The OTA's LIM is high while SENSE is within about
* 20 mV of VSS. While LIM is high a replica of the pass device, one twelfth of it (1.67u/1u), is
* diode-connected across the gate through the switch XMCS, and the gate settles where the replica
* takes what the second stage's 26 uA load leaves over M6 (held at about 5 uA by the OTA's
* anti-windup): the pass device then carries about 12 x 21 uA = 0.25 mA with its source at VSS
* (0.16 mA at ss_cold, 0.38 mA at ff_hot, the load following the bias). The clamp acts only while
* LIM is high, so the 200 uA of a 1 kOhm sensor, which needs the gate above the clamp's level
* with its source at 0.2 V, is untouched once the pad is above about 20 mV (20 uA at 1 kOhm),
* which the clamped gate passes many times over. A first cut tied LIM to the rising boost, released
* 57 mV below VREF: at 1 kOhm the clamped gate then held the pad at 0.125 V with 125 uA, a dead
* lock; a second took LIM from the boost pair's current at about 125 mV of error, which moves
* with process and temperature as the pair saturates: the same dead lock at ss_cold (74 uA).

.subckt v2i VREF SENSE FORCE DRAIN IB ENH VDD VSS
XOTA VREF SENSE GATE IB ENH LIM VDD VSS v2i_ota
* pass device: 20u/1u, two fingers (see above)
XMP DRAIN GATE FORCE VSS sg13_hv_nmos w=20u l=1u ng=2
* shorted-pad clamp: replica 1/12 of the pass device (one 1.67 um finger against two of 10 um),
* switched across the gate while LIM is high; the switch 4u/0.45u drops a few mV at 20 uA
XMCS GATE LIM GC VSS sg13_hv_nmos w=4u l=0.45u
XMCR GC GC VSS VSS sg13_hv_nmos w=1.67u l=1u
Cw_gate GATE VSS 5f $ wire estimate
.ends v2i
