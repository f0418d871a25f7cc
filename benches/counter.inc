* counter.inc: the Jujora counter (rtl/jujora_counter.sv) in ngspice, through d_cosim and Icarus.
*
* Included by decks as $ROOT/benches/counter.inc. Needs build/rtl/jujora_counter.vvp (`make rtl`)
* and the .param vddd of the corner. The counter runs in the 1.2 V domain at VDDD.
*
* Nodes the deck drives (VDDD-level analog nodes; each is read by an adc_bridge, a high-impedance
* input loaded here by 2 fF of pin and wire; drive them from a logic output, about 1 kOhm, 2 ns):
*   en                 channel enable (the same node as the channel's EN)
*   osc_d              OSC_D, the channel's output (lshift_dn's Y)
*   start              a conversion begins when start is seen high while not busy (a level held
*                      high gives one conversion; raise en first, since en low while busy ends it)
*   sel_req1 sel_req0  requested channel, taken into sel only while not busy
*   mode_req ref_req   requested mode (1 capacitive) and reference request (1 RREF), taken into
*                      mode and ref with sel, only while not busy
*   gate1 gate0        gate code, 00 = 25 us after a 50 us settling wait (benches)
* and the counter's 10 MHz clock as the digital node c_clk: from an analog CLK node through an
* adc_bridge (benches/clock_analog.inc, a logic driver's output with 2 ns edges), or as the
* digital clock of benches/clock_digital.inc.
* Nodes this file drives:
*   sel1 sel0          the counter's held select at VDDD level, each through 1 kOhm (to the channel)
*   mode ref           the counter's held mode and reference request, the same
*   cnt_done cnt_busy  VDDD-level flags
*   cnt_status1 cnt_status0            status: 00 ok, 01 no_osc, 10 over_range, 11 overflow
*   cnt_np19 .. cnt_np0                n_per, 0 or VDDD a bit (held from done to the next start)
*   cnt_nc23 .. cnt_nc0                n_clk, the same
* and saves these with .save (a deck adds its own .save lines for what else it reads), so that
* .control can read them: once cnt_done is high, each count is the sum of its bits (v > VDDD/2)
* times 2^k, as benches/read_counts.inc does it inside a deck's .control.
* Inside: a power-on reset rst_n, low until 100 ns. Every bridge that feeds the counter has
* in_low = in_high = VDDD/2, so that no edge passes through X (Icarus would count it twice); the
* output bridges give 2 ns edges. In the d_cosim port lists the first node is the most significant
* bit and the ports follow the module's order: inputs clk rst_n start gate[1:0] en sel_req[1:0]
* mode_req ref_req osc; outputs sel[1:0] mode ref n_per[19:0] n_clk[23:0] done busy status[1:0].

* --- power-on reset
VCNTRST cnt_rst_n 0 PWL(0 0 100n 0 102n {vddd})
* --- input pins (pin and wire)
CCNTEN en 0 2f
CCNTOSC osc_d 0 2f
CCNTST start 0 2f
CCNTR1 sel_req1 0 2f
CCNTR0 sel_req0 0 2f
CCNTMR mode_req 0 2f
CCNTRR ref_req 0 2f
CCNTG1 gate1 0 2f
CCNTG0 gate0 0 2f
* --- into the logic
ACNTIN [cnt_rst_n start gate1 gate0 en sel_req1 sel_req0 mode_req ref_req osc_d]
+ [c_rst_n c_start c_g1 c_g0 c_en c_r1 c_r0 c_mr c_rr c_osc] cnt_adc
.model cnt_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n)
* --- the counter
ACNT [c_clk c_rst_n c_start c_g1 c_g0 c_en c_r1 c_r0 c_mr c_rr c_osc]
+ [c_sel1 c_sel0 c_mode c_ref c_np19 c_np18 c_np17 c_np16 c_np15 c_np14 c_np13 c_np12 c_np11 c_np10 c_np9 c_np8 c_np7 c_np6 c_np5 c_np4 c_np3 c_np2 c_np1 c_np0
+ c_nc23 c_nc22 c_nc21 c_nc20 c_nc19 c_nc18 c_nc17 c_nc16 c_nc15 c_nc14 c_nc13 c_nc12 c_nc11 c_nc10 c_nc9 c_nc8 c_nc7 c_nc6 c_nc5 c_nc4 c_nc3 c_nc2 c_nc1 c_nc0
+ c_done c_busy c_st1 c_st0] cnt_vvp
.model cnt_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jujora_counter.vvp"]
* --- out to the analog side
ACNTOUT [c_sel1 c_sel0 c_mode c_ref c_done c_busy c_st1 c_st0] [cnt_sel1_s cnt_sel0_s cnt_mode_s
+ cnt_ref_s cnt_done cnt_busy cnt_status1 cnt_status0] cnt_dac
ACNTNP [c_np19 c_np18 c_np17 c_np16 c_np15 c_np14 c_np13 c_np12 c_np11 c_np10 c_np9 c_np8 c_np7 c_np6 c_np5 c_np4 c_np3 c_np2 c_np1 c_np0]
+ [cnt_np19 cnt_np18 cnt_np17 cnt_np16 cnt_np15 cnt_np14 cnt_np13 cnt_np12 cnt_np11 cnt_np10 cnt_np9 cnt_np8 cnt_np7 cnt_np6 cnt_np5 cnt_np4 cnt_np3 cnt_np2 cnt_np1 cnt_np0] cnt_dac
ACNTNC [c_nc23 c_nc22 c_nc21 c_nc20 c_nc19 c_nc18 c_nc17 c_nc16 c_nc15 c_nc14 c_nc13 c_nc12 c_nc11 c_nc10 c_nc9 c_nc8 c_nc7 c_nc6 c_nc5 c_nc4 c_nc3 c_nc2 c_nc1 c_nc0]
+ [cnt_nc23 cnt_nc22 cnt_nc21 cnt_nc20 cnt_nc19 cnt_nc18 cnt_nc17 cnt_nc16 cnt_nc15 cnt_nc14 cnt_nc13 cnt_nc12 cnt_nc11 cnt_nc10 cnt_nc9 cnt_nc8 cnt_nc7 cnt_nc6 cnt_nc5 cnt_nc4 cnt_nc3 cnt_nc2 cnt_nc1 cnt_nc0] cnt_dac
.model cnt_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n)
RCNTS1 cnt_sel1_s sel1 1k
RCNTS0 cnt_sel0_s sel0 1k
RCNTMODE cnt_mode_s mode 1k
RCNTREF cnt_ref_s ref 1k
.save v(cnt_done) v(cnt_busy) v(cnt_status1) v(cnt_status0) v(sel1) v(sel0) v(mode) v(ref)
.save v(cnt_np0) v(cnt_np1) v(cnt_np2) v(cnt_np3) v(cnt_np4) v(cnt_np5) v(cnt_np6) v(cnt_np7) v(cnt_np8) v(cnt_np9) v(cnt_np10) v(cnt_np11) v(cnt_np12) v(cnt_np13) v(cnt_np14) v(cnt_np15) v(cnt_np16) v(cnt_np17) v(cnt_np18) v(cnt_np19)
.save v(cnt_nc0) v(cnt_nc1) v(cnt_nc2) v(cnt_nc3) v(cnt_nc4) v(cnt_nc5) v(cnt_nc6) v(cnt_nc7) v(cnt_nc8) v(cnt_nc9) v(cnt_nc10) v(cnt_nc11) v(cnt_nc12) v(cnt_nc13) v(cnt_nc14) v(cnt_nc15) v(cnt_nc16) v(cnt_nc17) v(cnt_nc18) v(cnt_nc19) v(cnt_nc20) v(cnt_nc21) v(cnt_nc22) v(cnt_nc23)
