* drive.inc: the logic-side inputs for whole-channel benches without the counter. EN and the
* channel select come from a 1.2 V logic output (about 1 kOhm on); EN is high from the start, so
* the operating point is the running channel. The select is set by the parameters s1 s0 (0 or 1),
* which the deck defines with .param (and may change with alterparam). VDD and VDDD come from the
* corner's {vdd} and {vddd} through 0.5 Ohm of supply wiring, with 100 pF of on-chip decoupling at
* each; a deck that changes the supply sets vdd with alterparam.
VDDS vdd_s 0 {vdd}
RVDD vdd_s vdd 0.5
* on-chip decoupling of the analog supply (an estimate)
CVDD vdd 0 100p
VDDDS vddd_s 0 {vddd}
RVDDD vddd_s vddd 0.5
CVDDD vddd 0 100p
VENS en_s 0 {vddd}
REN en_s en 1k
VS0S sel0_s 0 {s0*vddd}
RSEL0 sel0_s sel0 1k
VS1S sel1_s 0 {s1*vddd}
RSEL1 sel1_s sel1 1k
