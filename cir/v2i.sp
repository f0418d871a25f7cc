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
* First cut: the pass NMOS carries 200 nA .. 200 uA with its source at 0.2 V and its drain at the
* mirror's input (about 1 V at 2.7 V); W/L 20 holds Vgs near 1 V at 200 uA.

.subckt v2i VREF SENSE FORCE DRAIN IB ENH VDD VSS
XOTA VREF SENSE GATE IB ENH VDD VSS v2i_ota
XMP DRAIN GATE FORCE VSS sg13_hv_nmos w=20u l=1u ng=2
Cw_gate GATE VSS 5f $ wire estimate
.ends v2i
