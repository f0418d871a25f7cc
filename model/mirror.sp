mirror: the mirror's ratio at each sensor current, its zero-current outputs and noise, for the model
* The mirror (the drawn one, extracted, in the sign-off) with an ideal, noiseless sensor current
* IIN drawn from DRAIN: 200 uA, 20 uA, 2 uA, 200 nA (1 k, 10 k, 100 k, 1 MOhm at VREF = 0.2 V) and
* zero. Its outputs sit at VCM (1.05 V, an ideal source) through 0 V ammeters: VAS carries ISRC
* (out of the mirror), VAK carries ISNK (into it), as the integrator's summing node and the dump
* hold them in the core.
* Operating points: at each current, ISRC / (I/10) - 1 and ISNK / (I/10) - 1 in ppm (a line of
* mirror_ratio.txt: R, source, sink); isrc0 and isnk0, the outputs at zero sensor current, in A:
* the reference against which model/leakage.sp finds the steering switches' junctions (the
* mirror's own junctions are inside its ratio at each current; at zero current its input has
* no operating point of its own, so isrc0 and isnk0 are no leakage to add: 0.16 and 0.28 nA at
* ff_hot, while the ratio at 20 nA stays within 0.07 % of 1).
* Noise: .noise of the mean of the two output currents, (ISRC + ISNK)/2, as a voltage through
* noiseless current-controlled sources (1 V per A), from 0.01 Hz to 100 MHz, 5 points a decade,
* at each of the four currents: the mirror's own noise as the ramp sees it on average over a
* period (both outputs carry the input units' noise; each output unit's own share is seen half
* the time). Written by wrdata to mirror_noise_R.txt, R = 1e3, 1e4, 1e5, 1e6 (f and the density
* in A/rtHz).
* The Sparse 1.3 solver (.options sparse): ngspice's KLU is known to break .noise.
.options sparse
.param ii=20u
IIN drain 0 DC {ii} AC 1
VDD vdd 0 {vdd}
XDUT drain isrc isnk vdd 0 mirror
VCMO vcmo 0 1.05
VAS isrc vcmo 0
VAK vcmo isnk 0
* (ISRC + ISNK)/2 as a voltage: HS gives ISRC/2, HK -ISNK/2
HS ns 0 VAS 0.5
HK nk 0 VAK -0.5
.control
shell rm -f mirror_ratio.txt
foreach r 1e3 1e4 1e5 1e6
  let iin = 0.2 / $r
  alterparam ii = $&iin
  reset
  op
  let esrc = 1e6 * (i(vas) / (iin / 10) - 1)
  let esnk = 1e6 * (i(vak) / (iin / 10) - 1)
  echo "$r $&esrc $&esnk" >> mirror_ratio.txt
  noise v(ns, nk) iin dec 5 0.01 100meg
  destroy $curplot
  set fn = mirror_noise_{$r}.txt
  wrdata $fn onoise_spectrum
end
alterparam ii = 0
reset
op
let isrc0 = i(vas)
let isnk0 = i(vak)
print isrc0 isnk0
.endc
.end
