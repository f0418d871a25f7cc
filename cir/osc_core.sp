* osc_core: the relaxation oscillator around the integrator, the drawn core of the channel.
*
* Ports: ISRC  the mirror sources I/10 into this pin
*        ISNK  the mirror sinks I/10 out of this pin
*        VCM VH VL  references (1.05, 1.3, 0.8 V), gates only
*        OSC   VDD-level output, high while the ramp falls (drives lshift_dn, about 10 fF)
*        IBI IBH IBL IBD  bias pins (integrator, upper and lower comparator, dump follower): the
*              bias block sinks about 5 uA out of each
*        ENH   high = on; low holds the latch reset (ramp rising, OSC low)
*        VDD VSS
*
* The integrator (integ_ota with Cint from SUM to OUT) ramps OUT between VL and VH; the upper
* comparator's OUT, inverted, sets the latch (ramp above VH), the lower comparator's OUT resets it
* (ramp below VL); the latch steers one mirror output into SUM and the other into DUMP, held at
* VCM by dump_buf (design review R1). Q high: I/10 into SUM, the ramp falls.
* Period T = 2 Cint (VH - VL) / (I/10) + 2 (td_H + td_L): 5 us at 2 uA (10 kOhm).
* Cint: 81.65 x 81.65 um of cap_cmim, 6667 um2, 10.0 pF typical.

.subckt osc_core ISRC ISNK VCM VH VL OSC IBI IBH IBL IBD ENH VDD VSS
* --- integrator
XINT VCM SUM RAMP IBI VDD VSS integ_ota
XCINT SUM RAMP cap_cmim w=81.65u l=81.65u
* --- comparators, both with the ramp on INP
XCMPH RAMP VH CH IBH VDD VSS comparator
XCMPL RAMP VL CL IBL VDD VSS comparator
* SETB = not CH (the upper comparator is high above VH); RSTB = CL directly
XMSN SETB CH VSS VSS sg13_hv_nmos w=1u l=0.5u
XMSP SETB CH VDD VDD sg13_hv_pmos w=2.5u l=0.5u
* --- latch and steering
XLS SETB CL ENH Q QB ISRC ISNK SUM DUMP VDD VSS latch_steer
* --- dump follower, its inverting input on DUMP
XDB VCM DUMP DUMP IBD VDD VSS dump_buf
* --- output buffer: two inverters from Q, the second 4 x the first, so that OSC follows Q
XMO1N OB Q VSS VSS sg13_hv_nmos w=1u l=0.5u
XMO1P OB Q VDD VDD sg13_hv_pmos w=2.5u l=0.5u
XMO2N OSC OB VSS VSS sg13_hv_nmos w=4u l=0.5u
XMO2P OSC OB VDD VDD sg13_hv_pmos w=10u l=0.5u
* wire estimates: the ramp runs from the integrator to both comparators and Cint (about 150 um
* of Metal2), SUM from Cint to the switches (about 100 um), DUMP from the follower to the
* switches (about 100 um), the comparator outputs to the latch (about 50 um each)
Cw_ramp RAMP VSS 20f $ wire estimate
Cw_sum SUM VSS 12f $ wire estimate
Cw_dump DUMP VSS 12f $ wire estimate
Cw_ch CH VSS 6f $ wire estimate
Cw_cl CL VSS 6f $ wire estimate
Cw_q Q VSS 6f $ wire estimate
.ends osc_core
