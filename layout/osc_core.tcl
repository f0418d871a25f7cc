# osc_core.tcl: the drawn oscillator core, cir/osc_core.sp and its leaf subcircuits, in Magic
# with the IHP SG13G2 kit's device generators. From the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/osc_core.tcl
# writes build/layout/osc_core.gds (and the one-rectangle EXTBlock cells it reads in).
#
# Devices, sizes and nets come from the subcircuits in cir/; this file says where each goes. The
# layout cells are named apart from the subcircuits (lay_integ for integ_ota ...), which the
# block benches still simulate. How rows, channels and spines are wired: osc_core_procs.tcl.
# Cint is two MIMs of 81.65 x 40.825 um in parallel (one MIM may hold 5625 um2 at most, MIM.g):
# the same area as the schematic's one 81.65 x 81.65 um, 163 um more perimeter.

set root [file dirname [file dirname [file normalize [info script]]]]
set builddir [file join $root build layout]
file mkdir $builddir
source [file join $root layout osc_core_procs.tcl]
source [file join $root layout osc_core_comparator.tcl]
set cir [file join $root cir]

# the subcircuits that osc_core instantiates, as layout cells
array set laycell [list \
    integ_ota   [list lay_integ $cir/integ_ota.sp] \
    comparator  [list lay_comparator $cir/comparator.sp] \
    latch_steer [list lay_latch $cir/latch_steer.sp] \
    dump_buf    [list lay_dump $cir/dump_buf.sp] \
    mode_sw     [list lay_mode $cir/mode_sw.sp]]

# the nets whose capacitance sets delays, on the lowest tracks of each channel (in this order):
# the comparators' inner nodes, the latch and phase nodes, the integrator's folding nodes; the
# ramp (driven, and kept off the summing node's track: their coupling adds to Cint) and the
# supplies on the highest
set fast {Y Z DA DB EA EB DC HX OUT CH CL SETB RSTB Q QB QN QP BN1 BN2 P1 P0 G1X G0X D1 D0 P1B P0B
    FA FB A PA PB NBN NCN NCP D1 D2 CZ SUM DUMP OB RUN RUNB ENB BD}
set last {RAMP VSS VDD}
# nets that swing against each other, a track apart where they are neighbours in a channel (their
# coupling counts twice, Miller): the SETB inverter's input and output, the latch's inputs against
# the gates they drive; ::polarity does the same by sign inside the comparator (see build)
set apart {{CH SETB} {CL SETB} {SETB Q} {CL QB} {Q QB}}
set polarity {}

proc build {} {
    global cir
    # integrator: sinks and cascodes, the input pair (40 fingers a side of 10/1, in two rows,
    # cross-coupled), the bias and the cascode mirror with the load capacitor CL
    block_cell lay_integ $cir/integ_ota.sp integ_ota {
        {XMN3 XMN4 XMN5 XMN6 XMNB XMNCN XMNCP XMOBN XMOCN XMENN}
        {{pair XM1 XM2 40 {d A A A A A A A A A A A A A A A A A A A A B B B B B B B B B B B B B B B B B B B B d}}}
        {{pair XM1 XM2 40 {d B B B B B B B B B B B B B B B B B B B B A A A A A A A A A A A A A A A A A A A A d}}}
        {XMPB XMPT XMPBN XMPCN XMPCP XMOFF XMOT XMENP XMOCP XMOA}
        {XMP7 XMP8 XMP9 XMP10 XCL}
    }
    # comparator: the tails of both pairs, the PMOS bias and the hysteresis currents' sources at
    # the bottom (HP right under its switch XMH1); the input pair's and the sense pair's first
    # rows side by side (their drains DA, DB on one track each) with stage 1's loads and stage 2
    # (its gates on DA, DB); their second rows with stage 3 and the push-pull's mirror (EA .. FB,
    # DC); on top the power-down, the current sources, the push-pull's output devices (XMP7,
    # XMN7) right beside Z's inverter, so that Y, the one node that integrates, stays in one
    # channel, the hysteresis switches just left of them, and OUT's inverter at the cell's right
    # edge, next to SETB's inverter (upper comparator) or the latch (lower comparator).
    # Its channels put the nets that rise with INP (+) on tracks next to each other, then those
    # that fall (-), a track apart: every stage inverts, and neighbours of opposite sign would
    # couple twice (Miller)
    set fast $::fast
    set first {Y OUT EA DB FB Z DA FA EB DC HX HP}
    set ::fast [concat $first [lmap n $fast { expr {$n in $first ? [continue] : $n} }]]
    set ::polarity {Y 1 OUT 1 EA 1 DB 1 FB 1 Z -1 DA -1 FA -1 EB -1 DC -1}
    # and a closer track pitch (0.3 apart): shorter stubs, where the sign keeps the neighbours
    # that would couple twice apart
    set ::PITCH 0.5
    comparator_cell lay_comparator $cir/comparator.sp {
        {XMPT XMPTS XMPB XMOFF XMHP1 XMHP2 XMHD XMH2}
        {PAIR1 SPAIR1 XMN1 XMX1 XMX2 XMN2 XM3 XMT2 XM4 XMP3 XMY3 XMY4 XMP4}
        {PAIR2 SPAIR2 XM5 XMT3 XM6 XMP5 XMP6 XMP8 XMN8 XMENP XMPN}
        {XMZP XMOP XMENN XMNB XMZN XMON XMHQ XMH1 XMN7 XMYD XI1N XMP7 XI1P XMZD XI2P XI2N XMOD}
    }
    set ::fast $fast
    set ::polarity {}
    set ::PITCH 0.6
    # latch, from the bottom: the steering switches with their dummies, the phase NANDs' delay
    # inverters, the phase NANDs (P1, P0), ENB and the AOI (Q), the NAND3 (QB) on top: RSTB
    # (the lower comparator's output, held to a bias-set current) and SETB reach their gates
    # from the top edge with the shortest spines, RSTB's gates side by side
    block_cell lay_latch $cir/latch_steer.sp latch_steer {
        {XSW1 XDM1 XSW4 XDM4 XSW2 XSW3}
        {XMD1AN XMD1AP XMD1BN XMD1BP XMD0AN XMD0AP XMD0BN XMD0BP}
        {XMG1N1 XMG1N2 XMG1P1 XMG1P2 XMG0N1 XMG0N2 XMG0P1 XMG0P2}
        {XMENP XMENN XMQN3 XMQN2 XMQN1 XMQP1 XMQP2 XMQP3}
        {XMBN3 XMBN2 XMBN1 XMBP1 XMBP2 XMBP3}
    }
    # dump follower
    block_cell lay_dump $cir/dump_buf.sp dump_buf {
        {XMN3 XMN4 XMN5 XRZ}
        {XM1 XM2 XMPB XMPT}
        {XMP6 XCC}
    }
    # the mode switches, beside the latch, from the bottom: the PMOS halves of the force, sense
    # and SUMC switches and the clamp's PMOS; their NMOS; on top, next to the latch's current
    # pins, the crossbar and the clamp's NMOS (ISRC, ISNK, LSRC and LSNK 7..9 fF less than with
    # the crossbar at the bottom, core_period 0.02 % less, in a scratch copy)
    block_cell lay_mode $cir/mode_sw.sp mode_sw {
        {XFAP XFBP XSP XCP XMMP}
        {XFAN XFBN XFMN XSN XCRN XCCN}
        {XXS1 XXS2 XXC1 XXC2 XCN XMMN}
    }
    # the core: integrator, Cint and the dump follower; the comparators side by side with the
    # SETB inverter between them, right beside the upper comparator's OUT (OUT is held to a
    # bias-set current, so CH is kept short; SETB, strongly driven, runs on to the latch), the
    # latch and the mode switches (their crossbar on the latch's current pins); over them the
    # integrator's enable (ENI) and the gates of Cint's short, the output buffer, Cint's short,
    # the start-state devices and CBD, then the mode-change detector (its slow inverters' long
    # NMOS on the left, where there is room)
    block_cell osc_core $cir/osc_core.sp osc_core {
        {XINT XCINT XDB}
        {XCMPH XMSN XMSP XCMPL XLS XMS}
        {XMEIN1 XMEIN2 XMEIP1 XMEIP2 XMSHN1 XMSHN2 XMSHP1 XMSHP2 XMSIN XMSIP XMMBN XMD1N XMD2N
         {at 59} XMO1N XMO1P XMO2N XMO2P XSCN XSCP XMENN XMENP XMBR XMBD XMR1N XMR1P XMR2N XMR2P XCBD
         XMBC1 XMBC2 XMBC3 XMBC4 XMMBP XMD1P XMD2P XCMD1 XCMD2}
    } 1
}

if {[catch build err]} {
    puts stderr "osc_core.tcl: $err\n$::errorInfo"
    exit 1
}
load osc_core
gds write [file join $builddir osc_core.gds]
puts "osc_core.tcl: wrote [file join $builddir osc_core.gds]"
quit -noprompt
