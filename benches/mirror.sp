mirror: ratio bow of the 10:1 push-pull mirror over 1 kOhm .. 1 MOhm
* The input is the sensor current I = VREF/R drawn from DRAIN (200 uA .. 200 nA); the outputs
* feed the integrator's summing node, held at VCM, here by a VCM source through 1 kOhm.
* The period goes as R x (I/ISRC + I/ISNK)/2, so f(R) = R (I/ISRC + I/ISNK)/2 is what the
* two-point trim at 1 k and 1 M sees; bow_pct is the largest departure of f at 10 k and 100 k from
* the straight line through f(1 k) and f(1 M), in % of the line. Prints rsrc and rsnk (ISRC and
* ISNK over I/10) at each current as well.
* ratio_err_pct is the ratio error that the period sees at 10 kOhm: 100 x (the mean over source and
* sink of I/10 over the output current, minus 1); its sigma over mismatch samples is the mirror's
* mismatch row. src_err_pct and snk_err_pct are the source's and the sink's own errors there.
.param ii=20u
VDD vdd 0 {vdd}
* the sensor current, drawn by the bench in place of the V2I pass device
IIN drain 0 {ii}
XDUT drain isrc isnk vdd 0 mirror
* the summing node and the dump, held at VCM (1.05 V) through 1 kOhm
VAS isrc sumb 0
VAK sumk isnk 0
RS sumb vcm 1k
RK sumk vcm 1k
VCM vcmsrc 0 1.05
RVCM vcmsrc vcm 1k
CVCM vcm 0 1n
.save i(vas) i(vak)
.control
let f = vector(4)
let rr = vector(4)
let e10k = vector(3)
let k = 0
foreach r 1e3 1e4 1e5 1e6
  let iin = 0.2 / $r
  alterparam ii = $&iin
  reset
  op
  let rsrc = i(vas) / (iin / 10)
  let rsnk = i(vak) / (iin / 10)
  print rsrc rsnk
  let f[k] = $r * (1 / rsrc + 1 / rsnk) / 2
  if k = 1
    let e10k[0] = 100 * (1 / rsrc - 1)
    let e10k[1] = 100 * (1 / rsnk - 1)
    let e10k[2] = 100 * ((1 / rsrc + 1 / rsnk) / 2 - 1)
  end
  let rr[k] = $r
  let k = k + 1
end
let slope = (f[3] - f[0]) / (rr[3] - rr[0])
let line10k = f[0] + slope * (rr[1] - rr[0])
let line100k = f[0] + slope * (rr[2] - rr[0])
let bow_10k_pct = 100 * (f[1] - line10k) / line10k
let bow_100k_pct = 100 * (f[2] - line100k) / line100k
let bow_pct = max(abs(bow_10k_pct), abs(bow_100k_pct))
print bow_10k_pct bow_100k_pct bow_pct
let src_err_pct = e10k[0]
let snk_err_pct = e10k[1]
let ratio_err_pct = e10k[2]
print src_err_pct snk_err_pct ratio_err_pct
.endc
.end
