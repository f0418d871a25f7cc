* v2i_ota: the V2I's two-stage Miller OTA, PMOS input at 0.2 V common mode, slew-boosted.
*
* Ports: INP  + input (VREF, gates only)
*        INN  - input (SENSE, the selected pad through the mux's sense switch)
*        OUT  output, the pass NMOS gate
*        IB   bias input: the bias block sinks about 5 uA from it into a diode-connected PMOS
*        ENH  enable at VDD level: OUT is held at VSS while ENH is low or while IB carries no
*             current (the bias not yet up)
*        VDD VSS
*
* Topology: a PMOS pair (wells at VDD: the body effect lifts the pair's sources to about
* 1.2 V, which leaves the NMOS mirror load in saturation at 0.2 V common mode) into an NMOS
* mirror, then an NMOS common-source second stage with a PMOS current-source load, Miller
* capacitor CC with a nulling resistor RZ. INN sits on the mirror's diode side, so OUT falls
* when INN rises: with the pass NMOS (a source follower) this closes a negative loop.
* Crossover: the loop's sensor pole at 1 MOhm is near 55 kHz (pass NMOS at 200 nA, about
* 6 uS, with 1 uS of sensor into 20 pF), so the OTA's unity-gain frequency gm1/(2 pi CC) is set
* near 33 kHz: gm1 about 2 uS, the pair at about 80 nA a side in weak inversion (1/32 of the
* bias), CC = 10 pF. The tail current is PTAT, so gm1 = I/(n Ut) and the crossover hold over
* temperature. RZ moves the Miller zero into the left half-plane near 300 kHz.
* Slew boost (a Miller stage at 160 nA slews at 0.016 V/us): an auxiliary PMOS pair at 2 uA
* with two current comparators. While the input error is small each side carries about 1 uA,
* both comparator outputs sit at VSS and the boost switches are off (pA). When SENSE falls more
* than about 40 mV below VREF (the VREF side under a quarter of the tail) YB rises and a 20 uA
* sink pulls the Miller node X down (OUT rises at about 20 uA / CC = 2 V/us, the 20 uA
* second-stage load keeping up); when SENSE rises that far above VREF YA rises and a 20 uA
* source lifts X (OUT falls). The second stage's load, 20 uA, is what the pass gate can rise by.
* Hold: BD is pulled high by a 1 uA copy of the bias against a weak NMOS pull-down; HOLDH =
* NAND(ENH, BD) drives an NMOS that holds OUT at VSS.
* Offset (design target sigma <= 1 mV): input pair 40u/5u (200 um2: 0.32 mV at 4.5 mV um),
* load 4u/40u (160 um2: 0.55 mV at 7 mV um, times gm_load/gm_pair of about 0.5 in moderate
* inversion): about 0.4 mV at 1 sigma by hand; the v2i_offset bench gives the figure.
* Budget: about 30 uA from VDD at tt (5 IB diode, 20 second stage, 2 auxiliary pair, 1 NMOS bias,
* 1 comparator loads, 1 bias detector, 0.16 input pair).

.subckt v2i_ota INP INN OUT IB ENH VDD VSS
* --- bias: IB diode, 20u/2u (Vsg about 0.95 V at 5 uA); every PMOS source is a ratio of it
XMB IB IB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
* --- first stage
* tail: W/L 1/32 of the diode: about 160 nA, so gm1 is about 2 uS a side at weak inversion
XMT ST IB VDD VDD sg13_hv_pmos w=1u l=3.2u
* input pair: 40u/5u, weak inversion at 80 nA; wells at VDD for headroom (see above)
XM1 D1 INN ST VDD sg13_hv_pmos w=40u l=5u ng=4
XM2 X INP ST VDD sg13_hv_pmos w=40u l=5u ng=4
* mirror load: long and narrow so that its gm is small against the pair's (offset)
XM3 D1 D1 VSS VSS sg13_hv_nmos w=4u l=40u
XM4 X D1 VSS VSS sg13_hv_nmos w=4u l=40u
* --- second stage: NMOS common source, 20 uA PMOS load (4 x the diode)
XM6 OUT X VSS VSS sg13_hv_nmos w=26u l=1u ng=2
XM7 OUT IB VDD VDD sg13_hv_pmos w=80u l=2u ng=8
* Miller compensation: CC 10 pF cap_cmim (82 um square), RZ 100 kOhm rppd (1 um x 385 um)
XCC X CZ cap_cmim w=81.6u l=81.6u
XRZ CZ OUT VSS rppd w=1u l=385u b=0
* --- slew boost: auxiliary pair at 2 uA (8u/2u against the 20u/2u diode)
XMAT SA IB VDD VDD sg13_hv_pmos w=8u l=2u
XMA1 DA INN SA VDD sg13_hv_pmos w=10u l=1u
XMA2 DB INP SA VDD sg13_hv_pmos w=10u l=1u
XMAD DA DA VSS VSS sg13_hv_nmos w=4u l=2u
XMBD DB DB VSS VSS sg13_hv_nmos w=4u l=2u
* comparators: each side's current against 0.5 uA (2u/2u PMOS, a tenth of the diode)
XMYA YA DA VSS VSS sg13_hv_nmos w=4u l=2u
XMYAP YA IB VDD VDD sg13_hv_pmos w=2u l=2u
XMYB YB DB VSS VSS sg13_hv_nmos w=4u l=2u
XMYBP YB IB VDD VDD sg13_hv_pmos w=2u l=2u
* YA inverted for the PMOS switch
XMIAP YAB YA VDD VDD sg13_hv_pmos w=1u l=0.45u
XMIAN YAB YA VSS VSS sg13_hv_nmos w=1u l=0.45u
* NMOS bias for the boost sink: 1 uA into a 2u/2u diode
XMNBP NB IB VDD VDD sg13_hv_pmos w=4u l=2u
XMNBD NB NB VSS VSS sg13_hv_nmos w=2u l=2u
* boost sink at X while YB is high: 20 uA (20 x the NMOS diode)
XMKS X YB K1 VSS sg13_hv_nmos w=2u l=0.45u
XMKI K1 NB VSS VSS sg13_hv_nmos w=40u l=2u ng=4
* boost source into X while YA is high: 20 uA (4 x the PMOS diode)
XMPI K2 IB VDD VDD sg13_hv_pmos w=80u l=2u ng=8
XMPS X YAB K2 VDD sg13_hv_pmos w=2u l=0.45u
* --- hold: BD high while the bias flows (1 uA against a weak 0.5u/10u pull-down)
XMDP BD IB VDD VDD sg13_hv_pmos w=4u l=2u
XMDN BD VSS VSS VSS sg13_hv_nmos w=0.5u l=10u
* HOLDH = NAND(ENH, BD)
XMHP1 HOLDH ENH VDD VDD sg13_hv_pmos w=1u l=0.45u
XMHP2 HOLDH BD VDD VDD sg13_hv_pmos w=1u l=0.45u
XMHN1 HOLDH ENH HN VSS sg13_hv_nmos w=1u l=0.45u
XMHN2 HN BD VSS VSS sg13_hv_nmos w=1u l=0.45u
* the hold pull-down: overpowers the 20 uA load if ENH drops with the bias still up
XMH OUT HOLDH VSS VSS sg13_hv_nmos w=4u l=0.45u
.ends v2i_ota
