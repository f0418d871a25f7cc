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
    dump_buf    [list lay_dump $cir/dump_buf.sp]]

# the nets whose capacitance sets delays, on the lowest tracks of each channel (in this order):
# the comparators' inner nodes, the latch and phase nodes, the integrator's folding nodes; the
# ramp (driven, and kept off the summing node's track: their coupling adds to Cint) and the
# supplies on the highest
set fast {Y Z DA DB EA EB DC HX OUT CH CL SETB RSTB Q QB QN QP BN1 BN2 P1 P0 G1X G0X D1 D0 P1B P0B
    FA FB A PA PB NBN NCN NCP D1 D2 CZ SUM DUMP OB RUN RUNB ENB BD}
set last {RAMP VSS VDD}

proc build {} {
    global cir
    # integrator: sinks and cascodes, the input pair (40 fingers a side of 10/1, in two rows,
    # cross-coupled), the bias and the cascode mirror with the load capacitor CL
    block_cell lay_integ $cir/integ_ota.sp integ_ota {
        {XMN3 XMN4 XMN5 XMN6 XMNB XMNCN XMNCP}
        {{pair XM1 XM2 40 {d A A A A A A A A A A A A A A A A A A A A B B B B B B B B B B B B B B B B B B B B d}}}
        {{pair XM1 XM2 40 {d B B B B B B B B B B B B B B B B B B B B A A A A A A A A A A A A A A A A A A A A d}}}
        {XMPB XMPT XMPBN XMPCN XMPCP}
        {XMP7 XMP8 XMP9 XMP10 XCL}
    }
    # comparator: bias and tail under the pair, the pair's loads and hysteresis above it, then
    # the second stage, the Y load and the output inverters in one row, so that DA, DB, Y and Z
    # stay short
    comparator_cell lay_comparator $cir/comparator.sp {
        {XMPB XMPT}
        PAIR
        {XMN1 XMN2 XMH1 XMH2}
        {XMN3 XMP3 XMP4 XMN4 XMLN XMLP XI1N XI1P XI2N XI2P}
    }
    # latch: ENB and the AOI (Q), the NAND3 (QB), the phase NANDs (P1, P0), their delay
    # inverters, the steering switches with their dummies
    block_cell lay_latch $cir/latch_steer.sp latch_steer {
        {XMENN XMENP XMQN1 XMQN2 XMQN3 XMQP1 XMQP2 XMQP3}
        {XMBN1 XMBN2 XMBN3 XMBP1 XMBP2 XMBP3}
        {XMG1N1 XMG1N2 XMG1P1 XMG1P2 XMG0N1 XMG0N2 XMG0P1 XMG0P2}
        {XMD1AN XMD1AP XMD1BN XMD1BP XMD0AN XMD0AP XMD0BN XMD0BP}
        {XSW1 XDM1 XSW4 XDM4 XSW2 XSW3}
    }
    # dump follower
    block_cell lay_dump $cir/dump_buf.sp dump_buf {
        {XMN3 XMN4 XMN5 XRZ}
        {XM1 XM2 XMPB XMPT}
        {XMP6 XCC}
    }
    # the core: integrator and Cint; the comparators side by side and the latch; over them the
    # SETB inverter, the output buffer, Cint's short and the start-state devices; the follower
    # and CBD on top
    block_cell osc_core $cir/osc_core.sp osc_core {
        {XINT XCINT}
        {XCMPH XCMPL XLS}
        {{at 50} XMSN XMSP XMO1N XMO1P XMO2N XMO2P XSCN XSCP XMENN XMENP XMBR XMBD XMR1N XMR1P XMR2N XMR2P}
        {XDB XCBD}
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
