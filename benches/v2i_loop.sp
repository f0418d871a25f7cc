v2i_loop: phase margin of the V2I loop over sensors of 1 kOhm .. 1 MOhm with 20 pF at the pad
* The V2I with its neighbours as in the channel: mux (channel 1 selected), bias block, the mirror
* as the DRAIN load (its outputs into VCM through 1 kOhm), EN through lshift_up, VREF through
* 10 kOhm. The loop is broken at the OTA's - input: the mux's SENSE line reaches the v2i's SENSE
* pin through 1e12 H, which carries the DC operating point (the loop is closed at DC), and the AC
* test signal enters the v2i's SENSE pin through 1 F. SENSE is a gate input, so the return node
* (the mux's SENSE line) loses only the OTA's input capacitance, about 0.5 pF behind the sense
* switch's few kOhm, a pole near 60 MHz, far above the loop's crossover. T = -V(ret)/V(inj):
* positive and large at low frequency. Writes loop_1k.txt .. loop_1M.txt (f, re T, f, im T)
* for measure.py pm, and prints the pad's DC error at each R for information.
.param rsel=10k
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
VENS en_s 0 {vddd}
REN en_s en 1k
XLEN en enh vddd vdd 0 lshift_up
VS0S s0_s 0 {vdd}
RS0H s0_s s0h 1k
VS1S s1_s 0 0
RS1H s1_s s1h 1k
* the reference RREF not selected: REFH low from VDD-level logic through 1 kOhm
RREFH refh 0 1k
VREFS vref_s 0 0.2
RVREF vref_s vref 10k
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
RS0 in0 0 1k
CS0 in0 0 20p
RS1 in1 0 {rsel}
CS1 in1 0 20p
RS2 in2 0 100k
CS2 in2 0 20p
RS3 in3 0 1meg
CS3 in3 0 20p
XMUX in0 in1 in2 in3 force ret s1h s0h enh refh vdd 0 mux4
* the break: DC through LB, AC from VINJ through CB
LB ret sns 1e12
CB inj sns 1
VINJ inj 0 dc 0 ac 1
XV2I vref sns force drain ibv enh vdd 0 v2i
XMIR drain isrc isnk vdd 0 mirror
RSRC isrc vcm 1k
RSNK isnk vcm 1k
XBIAS enh ibv ibi ibh ibl ibd vdd 0 bias
XLI ibi ibi vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLH ibh ibh vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLL ibl ibl vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLD ibd ibd vdd vdd sg13_hv_pmos w=20u l=2u ng=2
Cw_force force 0 25f
Cw_sense ret 0 25f
Cw_drain drain 0 12f
.control
foreach r 1k 10k 100k 1meg
  alterparam rsel = $r
  reset
  op
  let pad_err_mv = 1000 * (v(in1) - v(vref))
  let gate_v = v(xv2i.gate)
  echo "R = $r"
  print pad_err_mv gate_v
  ac dec 20 0.01 100meg
  let t = -v(ret) / v(sns)
  if $r eq 1k
    wrdata loop_1k.txt real(t) imag(t)
  end
  if $r eq 10k
    wrdata loop_10k.txt real(t) imag(t)
  end
  if $r eq 100k
    wrdata loop_100k.txt real(t) imag(t)
  end
  if $r eq 1meg
    wrdata loop_1M.txt real(t) imag(t)
  end
end
.endc
.end
