dump_loop: loop gain of the dump follower with the steering load on DUMP
* dump_buf as in osc_core (FB tied back to DUMP), VCM at 1.05 V through 1 kOhm with 1 nF, IB from
* the bias block. DUMP carries the steering side of latch_steer: SW3 on from ISRC and SW2 off from
* ISNK (gates at VDD and VSS), each mirror output with its cascode drain and wire (20 fF). The idle
* mirror output is the bench's current at the block's boundary, at the largest current (1 kOhm
* sensor, 20 uA): first sourced into DUMP (Q low, ISRC idle; dump_buf sinks it), then drawn out of
* DUMP (Q high, ISNK idle; dump_buf sources it), through the same on switch (SW2 and SW3 are
* alike). The follower carries the drawn core's wiring: the extracted
* core's capacitors on its nets (build/wiring/dump_loop.inc, `make wiring`).
* Loop break: Middlebrook's double injection between DUMP (y, the return side) and FB (x, the
* forward side, a gate): a series voltage source (Tv = -v(y)/v(x)) and a current into DUMP
* (Ti = i_y/i_x, both currents flowing away from the injection point), T = (Tv Ti - 1) /
* (Tv + Ti + 2). The DC point is the closed loop's own.
* Writes dump.txt (idle current sourced into DUMP) and dump_snk.txt (drawn out of DUMP), each
* wrdata real(T) imag(T), for `measure.py pm`; prints dump_off_mv (DUMP - VCM at the operating
* point, the worse of the two) for information.
.param av=1 ai=0 iidle=20u
VDD vdd 0 {vdd}
VENS enh_s 0 {vdd}
REN enh_s enh 1k
XBIAS enh ibv ibi ibh ibl ibd vdd 0 bias
XMPV ibv ibv vdd vdd sg13_hv_pmos w=10u l=2u
XMPI ibi ibi vdd vdd sg13_hv_pmos w=10u l=2u
XMPH ibh ibh vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XMPL ibl ibl vdd vdd sg13_hv_pmos w=20u l=2u ng=2
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
XDB vcm fb dump ibd vdd 0 dump_buf
VINJ fb dump DC 0 AC {av}
IINJ 0 dump DC 0 AC {ai}
* steering side: SW3 on (ISRC to DUMP), SW2 off (ISNK to DUMP)
XSW3 isrc vdd dump 0 sg13_hv_nmos w=4u l=0.5u
XSW2 isnk 0 dump 0 sg13_hv_nmos w=4u l=0.5u
* the idle output: iidle > 0 flows into DUMP through SW3
IIDLE 0 isrc {iidle}
CSRC isrc 0 20f
CSNK isnk 0 20f
RSNK isnk vcm 1G
.include $ROOT/build/wiring/dump_loop.inc
.save v(dump) v(fb) v(vcm) i(vinj)
.control
* --- idle current sourced into DUMP
alterparam iidle = 20u
alterparam av = 1
alterparam ai = 0
reset
op
let off = 1e3 * (v(dump) - v(vcm))
set off_src = $&off
ac dec 20 1 10G
echo voltage injection in plot $curplot
let tv = -v(dump) / v(fb)
alterparam av = 0
alterparam ai = 1
reset
ac dec 20 1 10G
* i(vinj) flows from FB through the source into DUMP: i_x = -i(vinj), i_y = 1 + i(vinj)
let ti = (1 + i(vinj)) / (-i(vinj))
let tv = ac1.tv
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata dump.txt real(t) imag(t)
* --- idle current drawn out of DUMP
alterparam iidle = -20u
alterparam av = 1
alterparam ai = 0
reset
op
let off = 1e3 * (v(dump) - v(vcm))
set off_snk = $&off
ac dec 20 1 10G
echo voltage injection in plot $curplot
let tv = -v(dump) / v(fb)
alterparam av = 0
alterparam ai = 1
reset
ac dec 20 1 10G
* i(vinj) flows from FB through the source into DUMP: i_x = -i(vinj), i_y = 1 + i(vinj)
let ti = (1 + i(vinj)) / (-i(vinj))
let tv = ac3.tv
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata dump_snk.txt real(t) imag(t)
let os = abs($off_src)
let ok = abs($off_snk)
let dump_off_mv = os
if ok > os
  let dump_off_mv = ok
end
print dump_off_mv
.endc
.end
