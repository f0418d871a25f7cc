* osc_core: the relaxation oscillator around the integrator, the drawn core of the channel.
*
* Ports: ISRC  the mirror sources I/10 into this pin
*        ISNK  the mirror sinks I/10 out of this pin
*        VCM VH VL  references (1.05, 1.3, 0.8 V), gates only
*        OSC   VDD-level output, high while the ramp falls (drives lshift_dn, about 10 fF)
*        IBI IBH IBL IBD  bias pins (integrator, upper and lower comparator, dump follower): the
*              bias block sinks about 5 uA out of each
*        ENH   high = on; low holds the core in its start state (below)
*        VDD VSS
*
* The integrator (integ_ota with Cint from SUM to OUT) ramps OUT between VL and VH; the upper
* comparator's OUT, inverted, sets the latch (ramp above VH), the lower comparator's OUT resets it
* (ramp below VL); the latch steers one mirror output into SUM and the other into DUMP, held at
* VCM by dump_buf (design review R1). Q high: I/10 into SUM, the ramp falls.
* Period T = 2 Cint (VH - VL) / (I/10) + 2 (td_H + td_L) + 4 Cint / Gm: 5 us at 2 uA (10 kOhm).
* Cint: 81.65 x 81.65 um of cap_cmim, 6667 um2, 10.0 pF typical.
*
* Start state (design review R16). With ENH low the integrator is unbiased, and the latch's reset
* leaves the mirror's sink on SUM: left alone, SUM sits near VSS while leakage lifts RAMP to VDD,
* so Cint holds the whole supply. At EN the integrator pulls SUM to VCM and the ramp is kicked
* above VDD (a drain junction of the integrator forward-biased into its n-well at ff_hot) and the
* first period runs 3..4 times long, near the counter's 2 ms watchdog at 1 MOhm. So the core
* has a defined state while ENH is low and until the bias is up: RUN low shorts Cint through a
* transmission gate (XSCN, XSCP) and holds the latch reset. When the bias comes up, the
* integrator, its output shorted to its inverting input, settles RAMP = SUM = VCM within a few
* hundred ns; RUN rises once a small copy of the integrator's bias current (XMBD, about 1/25 of
* IBI's 5 uA) has charged CBD (0.3 pF) past an inverter's threshold: about 1.5 (ff_hot),
* 2.1 (tt) and 2.8 us (ss_cold) after ENH. Released, the ramp starts at VCM with no charge on
* Cint and rises half a swing to VH: the first whole period is a normal one. ENH low empties CBD
* at once (XMBR).
* Schematic, core_start bench (sensor current flowing while ENH is low, start from the rest
* state), tt / ss_cold / ff_hot: highest ramp 1.32 / 1.35 / 1.32 V, first period within 0.001 %
* of the settled one at 10 kOhm, first OSC edge 126 / 151 / 108 us after ENH at 1 MOhm. The same
* bench on the core without this state, tt: ramp to 4.06 V, first period +281 % at 10 kOhm and
* 2.0 ms without an OSC edge at 1 MOhm.

.subckt osc_core ISRC ISNK VCM VH VL OSC IBI IBH IBL IBD ENH VDD VSS
* --- integrator
XINT VCM SUM RAMP IBI VDD VSS integ_ota
XCINT SUM RAMP cap_cmim w=81.65u l=81.65u
* --- comparators, both with the ramp on INP
XCMPH RAMP VH VCM SUM CH IBH ENH VDD VSS comparator
XCMPL RAMP VL VCM SUM CL IBL ENH VDD VSS comparator
* SETB = not CH (the upper comparator is high above VH); RSTB = CL directly
XMSN SETB CH VSS VSS sg13_hv_nmos w=1u l=0.5u
XMSP SETB CH VDD VDD sg13_hv_pmos w=2.5u l=0.5u
* --- latch and steering
XLS SETB CL RUN Q QB ISRC ISNK SUM DUMP VDD VSS latch_steer
* --- start state: RUN = ENH and the integrator's bias up, after a short delay
* ENB = not ENH
XMENP ENB ENH VDD VDD sg13_hv_pmos w=1u l=0.5u
XMENN ENB ENH VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* bias detector: 2/10 against the integrator's 10/2 diode on IBI, about 0.2 uA (0.15 uA at
* ss_cold, 0.26 uA at ff_hot) into CBD; XMBR empties CBD while ENH is low
XMBD BD IBI VDD VDD sg13_hv_pmos w=2u l=10u
XMBR BD ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
* CBD: 14 x 14 um of cap_cmim, 0.29 pF: VDD/2 is reached 2..3 us after the bias
XCBD BD VSS cap_cmim w=14u l=14u
* two inverters make clean edges of the slow rise at BD; the first is long so that its crossing
* current (about a microsecond, once per start) stays small
XMR1N RUNB BD VSS VSS sg13_hv_nmos w=0.5u l=2u
XMR1P RUNB BD VDD VDD sg13_hv_pmos w=1u l=2u
XMR2N RUN RUNB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMR2P RUN RUNB VDD VDD sg13_hv_pmos w=2.5u l=0.5u
* Cint short while RUN is low. The NMOS, 4/0.5 like the steering switches (under 2 kOhm with the
* channel near VCM), carries the sink's I/10 in the integrator's follower loop after the bias is
* up, and keeps that loop's margin with SUM's capacitance; the PMOS, small because its junction
* on SUM leaks into its n-well at VDD, only evens out Cint with both plates near VDD (no sensor
* current, leakage lifting the nodes), where the NMOS is off. Both off with RUN high.
XSCN SUM RUNB RAMP VSS sg13_hv_nmos w=4u l=0.5u
XSCP SUM RUN RAMP VDD sg13_hv_pmos w=1u l=0.5u
* --- dump follower, its inverting input on DUMP
XDB VCM DUMP DUMP IBD VDD VSS dump_buf
* --- output buffer: two inverters from Q, the second 4 x the first, so that OSC follows Q
XMO1N OB Q VSS VSS sg13_hv_nmos w=1u l=0.5u
XMO1P OB Q VDD VDD sg13_hv_pmos w=2.5u l=0.5u
XMO2N OSC OB VSS VSS sg13_hv_nmos w=4u l=0.5u
XMO2P OSC OB VDD VDD sg13_hv_pmos w=10u l=0.5u
* drawn in layout/osc_core.tcl: the wiring's capacitance comes from the extracted layout
.ends osc_core
