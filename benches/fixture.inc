* fixture.inc: what every whole-channel bench puts around the channel.
* The references come from outside through real source impedances and see gates only: VREF, VH
* and VL each through 10 kOhm (a resistive divider's output), VCM through 1 kOhm with 1 nF (a
* reference buffer's output with its decoupling). Each sensor is R from its pad to VSS with 20 pF
* at the pad (package, ESD and cable): 1 k, 10 k, 100 k and 1 M on IN0..IN3. The decks drive VDD,
* VDDD, EN and SEL0/SEL1 (node names vdd, vddd, en, sel0, sel1), and MODE and REF (mode, ref)
* where they leave the resistive mode, and read osc_d.
VREFS vref_s 0 0.2
RVREF vref_s vref 10k
VVHS vh_s 0 1.3
RVH vh_s vh 10k
VVLS vl_s 0 0.8
RVL vl_s vl 10k
VVCMS vcm_s 0 1.05
RVCM vcm_s vcm 1k
CVCM vcm 0 1n
RS0 in0 0 1k
CS0 in0 0 20p
RS1 in1 0 10k
CS1 in1 0 20p
RS2 in2 0 100k
CS2 in2 0 20p
RS3 in3 0 1meg
CS3 in3 0 20p
* the capacitive sensor on CS: csens (10 pF unless a deck alters it) with 5 pF at the pad
* (package and trace)
.param csens=10p
CSNS cs 0 {csens}
CSPAD cs 0 5p
* MODE and REF held low (the resistive mode) through 1 MOhm each, unless the deck or
* digital.inc drives them
RMODE mode 0 1meg
RREFQ ref 0 1meg
XCH vdd vddd 0 in0 in1 in2 in3 cs vref vh vl vcm sel0 sel1 en mode ref osc_d channel
* OSC_D's load: the counter's synchroniser input and its wire (about 20 fF)
COSCD osc_d 0 20f
* the switching threshold of the logic, VDDD/2, as a node that .control can read
VHALF half 0 {vddd/2}
