* v2i_ota: the V2I's two-stage Miller OTA, PMOS input at 0.2 V common mode, with a proportional
* slew boost.
*
* Ports: INP  + input (VREF, gates only)
*        INN  - input (SENSE, the selected pad through the mux's sense switch)
*        OUT  output, the pass NMOS gate
*        IB   bias input: the bias block sinks about 5 uA from it into a diode-connected PMOS
*        ENH  enable at VDD level: OUT is held at VSS while ENH is low or while IB carries no
*             current (the bias not yet up)
*        LIM  logic output at VDD level: high while INN is within about 20 mV of VSS (a
*             shorted pad); the v2i wrapper's clamp acts only then
*        VDD VSS
*
* Topology: a PMOS pair (wells at VDD: the body effect lifts the pair's sources to about
* 1.2 V, which leaves the NMOS mirror load in saturation at 0.2 V common mode) into an NMOS
* mirror, then an NMOS common-source second stage with a 26 uA PMOS current-source load, Miller
* capacitor CC with a small series RZ. INN sits on the mirror's diode side, so OUT falls when INN
* rises: with the pass NMOS (a source follower) this closes a negative loop.
* Crossover: the loop's pad pole at 1 MOhm is near 60 kHz (pass NMOS at 200 nA, about 6 uS,
* with 1 uS of sensor into 20 pF), so the OTA's unity-gain frequency gm1/(2 pi CC) is set near
* 25 kHz: the pair at about 36 nA a side in weak inversion (tail 1/70 of the bias), CC = 5.5 pF;
* with the follower's gain below one the loop crosses at 16..22 kHz (ss_cold..ff_hot). The
* tail current is PTAT, so gm1 = I/(n Ut) and the crossover hold over temperature.
* RZ = 10 kOhm, not the 200 kOhm of a first cut: a boost current through RZ steps the gate by
* I RZ (2.66 V in 20 ns with 200 kOhm and a comparator boost); at 10 kOhm the step is 0.2 V
* at most and the zero still sits in the left half-plane (gm6 above 1/RZ).
* Slew boost (the Miller stage alone slews at 0.013 V/us): an auxiliary PMOS pair at 4.5 uA
* whose two drain currents are each set against a fixed sink; only the excess over the sink
* reaches a diode and is mirrored into the Miller node X. The boost current is zero inside a
* dead zone (about 12..20 mV of input error for the rising side, ss_cold..ff_hot, and about
* 80 mV for the falling side) and grows smoothly with the error beyond it, to about 13 uA
* (ss_cold) .. 27 uA (ff_hot) rising (scratch DC sweeps of the boost alone, with a 4 uA tail)
* and, by hand, about 16 uA falling at tt: the gate slews at that current over CC. There is no comparator, no
* hysteresis and no logic in the boost, so no decision delay and no limit cycle; near the end
* of a step the boost fades with the error and the linear loop takes over. The rising boost
* stays below the second stage's load at every corner, so M6 never turns fully off and X never
* runs to VSS (the gate would jump when it came back). The falling dead zone is the wider one:
* at 1 MOhm the pad can only fall through R C (20 us) and a narrow falling zone let the boost
* throw the gate to VSS on a small overshoot.
* Shorted-pad detector (LIM): a second small pair compares INN with VSS itself, the INN side
* twice as wide, so it balances at INN = n Ut ln 2 (about 20 mV): independent of the loop's
* error, so a 1 kOhm sensor that is pulled low for a moment by a channel change clears it within
* a few tens of ns. While LIM is high a follower holds X no lower than M6's gate voltage at
* 5 uA (anti-windup), so the gate moves on without a jump when the clamp lets go.
* Hold (design review R15): BD is pulled high by a 1 uA copy of the bias against a gate-off
* NMOS pull-down whose leakage is matched to the bias block's output device: with the bias up
* the pull-down carries pA to nA against 1 uA; with the bias down IB rests near VDD on the
* output device's leakage, which XMDP copies at a fifth, while the pull-down leaks about as
* much as the output device itself, so BD falls; with ENH low an NMOS resets BD to VSS.
* HOLDH = NAND(ENH, BD) drives an NMOS that holds OUT at VSS.
* Offset (design target sigma <= 1 mV): input pair 40u/5u (200 um2: 0.32 mV at 4.5 mV um),
* load 4u/40u (160 um2: 0.55 mV at 7 mV um, times gm_load/gm_pair of about 0.5 in moderate
* inversion): about 0.4 mV at 1 sigma by hand; 0.57 mV over 30 samples at tt in the v2i_offset
* bench (the boost's dead-zone mirrors add their leakage at X).
* Budget from VDD at tt (schematic, 10 kOhm operating point): see the datasheet figure;
* by hand 5 IB diode, 26 second stage, 4.5 auxiliary pair, 1 NMOS bias, 0.25 PB pull-up,
* 0.5 LIM pair, 0.5 LIM gain stage, 0.5 anti-windup bias, 1 bias detector, 0.07 input pair:
* about 40 uA (39.8 uA, scratch operating point at 10 kOhm, tt), plus the boost while it acts.

.subckt v2i_ota INP INN OUT IB ENH LIM VDD VSS
* --- bias: IB diode, 20u/2u (Vsg about 0.95 V at 5 uA); every PMOS source is a ratio of it
XMB IB IB VDD VDD sg13_hv_pmos w=20u l=2u ng=2
* --- first stage
* tail: W/L 1/70 of the diode: about 72 nA, so gm1 is about 1.1 uS a side at weak inversion
XMT ST IB VDD VDD sg13_hv_pmos w=1u l=7u
* input pair: 40u/5u, weak inversion at 36 nA; wells at VDD for headroom (see above)
XM1 D1 INN ST VDD sg13_hv_pmos w=40u l=5u ng=4
XM2 X INP ST VDD sg13_hv_pmos w=40u l=5u ng=4
* mirror load: long and narrow so that its gm is small against the pair's (offset)
XM3 D1 D1 VSS VSS sg13_hv_nmos w=4u l=40u
XM4 X D1 VSS VSS sg13_hv_nmos w=4u l=40u
* --- second stage: NMOS common source, 26 uA PMOS load (5.2 x the diode): above the largest
* rising boost at every corner (13 uA ss_cold, 27 uA ff_hot against 20 and 34 uA of load)
XM6 OUT X VSS VSS sg13_hv_nmos w=26u l=1u ng=2
XM7 OUT IB VDD VDD sg13_hv_pmos w=104u l=2u ng=8
* Miller compensation: CC 5.5 pF cap_cmim (60.6 um square), RZ 10 kOhm rppd (1 um x 38 um):
* small, so that a boost current does not step the gate (see above)
XCC X CZ cap_cmim w=60.6u l=60.6u
XRZ CZ OUT VSS rppd w=1u l=38u b=0
* --- slew boost: proportional, with a dead zone (no comparator, no logic)
* auxiliary pair at 4.5 uA (18u/2u against the 20u/2u diode), 8u/1u: moderate inversion, so its
* currents move over about 200 mV of input error instead of the 4 n Ut of weak inversion (a
* 4u/4u pair put the dead zone at 90 mV, a 16u/1u one at under 10 mV; scratch DC sweeps)
XMAT SA IB VDD VDD sg13_hv_pmos w=18u l=2u ng=2
XMA1 DA INN SA VDD sg13_hv_pmos w=8u l=1u
XMA2 DB INP SA VDD sg13_hv_pmos w=8u l=1u
* NMOS bias: 1 uA into a 2u/2u diode
XMNBP NB IB VDD VDD sg13_hv_pmos w=4u l=2u
XMNBD NB NB VSS VSS sg13_hv_nmos w=2u l=2u
* rising side (INN below INP, IA above its share): DA carries IA against a fixed sink I0R of
* 2.55 uA (5.1u/2u), 1.13 x the balanced IA; only the excess IA - I0R reaches the diode XMAD,
* and twenty times it is sunk from X (OUT rises). Inside the dead zone XMAS holds DA near VSS.
* The dead zone is about 12 mV at ss_cold, close to the pair's mismatch: one sample in 30 ran
* with the boost on at rest (4.2 mV of offset, v2i_offset at ss_cold). A sink of 1.25 x (24 x
* mirror) removed it but cost the rising slew (0.99 V/us ss_cold) and its operating point at
* 1 kOhm, ss_cold did not converge in v2i_loop
XMAS DA NB VSS VSS sg13_hv_nmos w=5.1u l=2u
XMAD DA DA VSS VSS sg13_hv_nmos w=1u l=1u
XMKS X DA VSS VSS sg13_hv_nmos w=20u l=1u ng=2
* falling side (INN above INP): DB carries IB against I0F of 3.4 uA (6.8u/2u), 1.5 x the
* balanced IB; the excess, turned by a PMOS diode, is sourced into X sixteen times (OUT falls)
XMBS DB NB VSS VSS sg13_hv_nmos w=6.8u l=2u
XMBD DB DB VSS VSS sg13_hv_nmos w=1u l=1u
XMBC PB DB VSS VSS sg13_hv_nmos w=1u l=1u
XMPB PB PB VDD VDD sg13_hv_pmos w=2u l=1u
* PB pulled to VDD by 0.25 uA (1u/2u against the diode): without it PB crept back to VDD on
* the diode's own subthreshold current once the boost ended, and XMPS fed X a current that died
* as 1/t (a 0.5 mV pad error 90 us after release, tt, scratch hold runs)
XMPU PB IB VDD VDD sg13_hv_pmos w=1u l=2u
XMPS X PB VDD VDD sg13_hv_pmos w=32u l=1u ng=4
* --- clamp enable LIM for the wrapper: high while INN is within about 20 mV of VSS (a shorted
* pad). A PMOS pair at 0.5 uA compares INN with VSS itself; the INN side is twice as wide, so
* the pair balances at INN = n Ut ln 2 (about 25 mV at 27 C, weak to moderate inversion), far
* from the 0.2 V at which the loop holds INN. A first cut at four times (about 60 mV at ss_cold)
* held a 1 kOhm pad in the clamp for 330 ns after a channel change and cost the rising slew
XMLT SL IB VDD VDD sg13_hv_pmos w=2u l=2u
XML1 L1 INN SL VDD sg13_hv_pmos w=8u l=1u
XML2 L2 VSS SL VDD sg13_hv_pmos w=4u l=1u
XML3 L1 L1 VSS VSS sg13_hv_nmos w=2u l=2u
XML4 L2 L1 VSS VSS sg13_hv_nmos w=2u l=2u
* L2 is high while INN is above the balance; a gain stage against 0.5 uA turns it to YL, high
* while INN is below it, then two inverters give LIM full logic levels
XMLG YL L2 VSS VSS sg13_hv_nmos w=2u l=1u
XMLP YL IB VDD VDD sg13_hv_pmos w=2u l=2u
XMI1P YLB YL VDD VDD sg13_hv_pmos w=1u l=0.45u
XMI1N YLB YL VSS VSS sg13_hv_nmos w=1u l=0.45u
XMI2P LIM YLB VDD VDD sg13_hv_pmos w=2u l=0.45u
XMI2N LIM YLB VSS VSS sg13_hv_nmos w=1u l=0.45u
* --- anti-windup while LIM is high: the gate is then held by the wrapper's clamp, and the
* rising boost would pull X to VSS; on release the gate would jump by M6's whole gate voltage
* (0.78 V in 20 ns at ss_cold in a first cut). While LIM is high a follower XMF holds X no lower
* than about the gate voltage at which M6 carries 5 uA: 0.5 uA into a stack of a 1/10 copy of
* M6 (XMXB) under a copy of the follower (XMXA) sets VXB. With LIM low the follower's drain is
* cut off by XMFS and X sees only that switch's pA of leakage
XMXP VXB IB VDD VDD sg13_hv_pmos w=2u l=2u
XMXA VXB VXB VXM VSS sg13_hv_nmos w=2u l=1u
XMXB VXM VXM VSS VSS sg13_hv_nmos w=2.6u l=1u
XMFS FD YLB VDD VDD sg13_hv_pmos w=4u l=0.45u
XMF FD VXB X VSS sg13_hv_nmos w=8u l=1u
* --- hold: BD high while the bias flows (1 uA from a 4u/2u copy of the diode). The pull-down
* is gate-off and as large as the bias block's output device (80u/2u): with the bias down it
* leaks about five times what XMDP copies; with the bias up, pA (tt) to a few nA (ff_hot)
XMDP BD IB VDD VDD sg13_hv_pmos w=4u l=2u
XMDN BD VSS VSS VSS sg13_hv_nmos w=80u l=2u ng=4
* 2 pF on BD: the hold lets go about 3 us after the bias's 1 uA arrives, once the bias's start-up
* overshoot (tens of uA for a few hundred ns, which would slam the gate up) is over
XCBD BD VSS cap_cmim w=36.5u l=36.5u
* with ENH low BD is reset to VSS (at -40 C every leakage is fA and BD would float): so BD starts
* low when ENH rises and stays low until the bias comes up
XMEP ENB ENH VDD VDD sg13_hv_pmos w=1u l=0.45u
XMEN ENB ENH VSS VSS sg13_hv_nmos w=1u l=0.45u
XMDR BD ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
* HOLDH = NAND(ENH, BD)
XMHP1 HOLDH ENH VDD VDD sg13_hv_pmos w=1u l=0.45u
XMHP2 HOLDH BD VDD VDD sg13_hv_pmos w=1u l=0.45u
XMHN1 HOLDH ENH HN VSS sg13_hv_nmos w=1u l=0.45u
XMHN2 HN BD VSS VSS sg13_hv_nmos w=1u l=0.45u
* the hold pull-down: overpowers the 20 uA load if ENH drops with the bias still up
XMH OUT HOLDH VSS VSS sg13_hv_nmos w=4u l=0.45u
.ends v2i_ota
