v2i: the V2I's offset and gain at each sensor, and the input path's noise, for the model
* The V2I with its neighbours as in the channel (v2i_fixture.inc: the mux with the four sensors,
* each R with 20 pF at its pad, the bias block, the mirror as the DRAIN load, EN through
* lshift_up, VREF through 10 kOhm). The mirror's outputs are held at VCM (1.05 V, an ideal
* source) through 0 V ammeters, VAS (ISRC) and VAK (ISNK); the fixture's 1 kOhm loads RSRC and
* RSNK then carry no current and are made noiseless, so that what the ammeters see is the
* channel's own noise.
* For each channel (IN0..IN3: 1 k, 10 k, 100 k, 1 MOhm), from the operating point, a line of
* v2i_pads.txt: R; the pad's offset from VREF, V(pad) - V(VREF), in uV (the OTA's input offset
* and the loop's finite-gain error together); the path's gain to each output in ppm, ISRC and
* ISNK over a tenth of the pass device's source current (its channel current, ids) less 1: the
* mirror's ratio times the V2I's current gain, which is above 1 by the pass device's substrate
* current (its drain carries about 0.9 nA more than its source at 20 uA, tt: Vds about 1.9 V).
* Noise: .noise of (ISRC + ISNK)/2 as a voltage through noiseless current-controlled sources
* (1 V per A), from 0.01 Hz to 100 MHz, 5 points a decade: the sensor's, the mux's, the V2I's
* and the mirror's noise as the ramp sees it on average over a period. Written by wrdata to
* v2i_noise_R.txt, R = 1e3, 1e4, 1e5, 1e6 (f and the density in A/rtHz). The mux's fully-on
* NMOS switches were checked in a scratch run for the negative thermal noise that some kits
* give such a switch: a 4u/0.5u sg13_hv_nmos on-switch gave a positive density, near 4kT/Ron
* of its channel, at tt.
* The Sparse 1.3 solver (.options sparse): ngspice's KLU is known to break .noise.
.options sparse
.csparam vddv={vdd}
VENS en_s 0 {vddd}
.include $ROOT/benches/v2i_fixture.inc
VCMO vcmo 0 1.05
VAS isrc vcmo 0
VAK vcmo isnk 0
HS ns 0 VAS 0.5
HK nk 0 VAK -0.5
.save all @n.xv2i.xmp.nsg13_hv_nmos[ids]
.control
shell rm -f v2i_pads.txt
alter rsrc noisy=0
alter rsnk noisy=0
* the noise analysis needs an AC value on its input source (the output noise does not use it)
alter vrefs acmag = 1
* channel k: S1H = k / 2, S0H = k mod 2 (VDD level)
let k = 0
foreach r 1e3 1e4 1e5 1e6
  let s1 = floor(k / 2)
  let s0 = k - 2 * s1
  let v1 = s1 * vddv
  let v0 = s0 * vddv
  alter vs1s dc = $&v1
  alter vs0s dc = $&v0
  op
  if k = 0
    let vpad = v(in0)
  end
  if k = 1
    let vpad = v(in1)
  end
  if k = 2
    let vpad = v(in2)
  end
  if k = 3
    let vpad = v(in3)
  end
  let vos_uv = 1e6 * (vpad - v(vref))
  let ipass = @n.xv2i.xmp.nsg13_hv_nmos[ids]
  let esrc = 1e6 * (i(vas) / (ipass / 10) - 1)
  let esnk = 1e6 * (i(vak) / (ipass / 10) - 1)
  echo "$r $&vos_uv $&esrc $&esnk" >> v2i_pads.txt
  noise v(ns, nk) vrefs dec 5 0.01 100meg
  destroy $curplot
  set fn = v2i_noise_{$r}.txt
  wrdata $fn onoise_spectrum
  let k = k + 1
end
.endc
.end
