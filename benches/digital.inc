* digital.inc: the channel's logic (rtl/jujora_digital.sv: the APB3 registers above the counter) in
* ngspice through d_cosim and Icarus, driven by the bench's microcontroller (tb/jujora_top_host.sv,
* an APB3 master with fixed write times).
*
* Included by decks as $ROOT/benches/digital.inc in place of benches/counter.inc. Needs
* build/rtl/jujora_top_host.vvp (`make rtl`) and the .param vddd of the corner. The logic runs in
* the 1.2 V domain at VDDD.
*
* What the bench's microcontroller does, in CLK from the end of reset: at 2 us it enables the done
* interrupt; at 3 us it writes CTRL: EN high, and the input, mode, reference request and gate code
* of the straps below; at 4 us the same with START, one conversion (with gate code 00: 25 us after
* a 50 us settling wait from EN's rise and the channel change). It reads STATUS every 1 us, and
* once the done interrupt is high reads STATUS, N_PER and N_CLK over APB.
*
* The straps: the conversion that the microcontroller runs, read from VDDD-level nodes that this
* file pulls to a default through 1 MOhm each. Left alone they give IN1, MODE 0, REF 0, gate code
* 00 (the conversion of benches/top.sp); a deck picks another by driving a strap with a voltage
* source of its own, 0 or {vddd} (which overrides the pull), for one:
*   VHM host_mode 0 {vddd}     the capacitive mode (CTRL.MODE = 1)
*   VHR host_ref 0 {vddd}      REF = 1: RREF read in place of the selected input
*   host_chan1 host_chan0      CTRL.CHAN (default 01); host_gate1 host_gate0 CTRL.GATE (default 00)
*
* Nodes the deck drives: osc_d (the channel's OSC_D, read by an adc_bridge, a high-impedance input
* loaded here by 2 fF of pin and wire), and the 10 MHz clock as the digital node c_clk (the digital
* clock of benches/clock_digital.inc).
* Nodes this file drives, each as benches/counter.inc drives them:
*   en                 the channel's EN, from CTRL.EN, at VDDD level through 1 kOhm (a logic output)
*   sel1 sel0          the counter's held select at VDDD level, each through 1 kOhm (to the channel)
*   mode ref           the counter's held MODE and REF at VDDD level, each through 1 kOhm (to the
*                      channel's MODE and REF)
*   cnt_done cnt_busy  VDDD-level flags: done rises once the counts below have been read over APB
*                      (a CLK after the last read); busy is STATUS.BUSY as last read
*   cnt_status1 cnt_status0            STATUS.CODE as read: 00 ok, 01 no_osc, 10 over_range,
*                                      11 overflow
*   cnt_np19 .. cnt_np0                N_PER as read, 0 or VDDD a bit (0 until read)
*   cnt_nc23 .. cnt_nc0                N_CLK as read, the same
* and saves these with .save, so that benches/read_counts.inc reads them inside a deck's .control
* once cnt_done is high.
* Inside: a power-on reset rst_n, low until 100 ns. The bridge that feeds OSC_D has
* in_low = in_high = VDDD/2, so that no edge passes through X (Icarus would count it twice); the
* output bridges give 5 ns edges: with 2 ns, EN's first rise stopped the top bench at ff_hot with
* 'timestep too small' at its start (3.401 us, also with reltol 1e-4 and other step limits). In
* the d_cosim port lists the first node is the most significant bit and the ports follow the
* module's order: inputs clk rst_n osc cfg_mode cfg_ref cfg_chan[1:0] cfg_gate[1:0]; outputs
* en sel[1:0] mode ref n_per[19:0] n_clk[23:0] done busy status[1:0].

* --- power-on reset
VDIGRST dig_rst_n 0 PWL(0 0 100n 0 102n {vddd})
* --- input pin (pin and wire)
CDIGOSC osc_d 0 2f
* --- the straps, each pulled to its default (the deck's own source overrides the pull)
VHOSTHI host_hi 0 {vddd}
RHOSTM host_mode 0 1meg
RHOSTR host_ref 0 1meg
RHOSTC1 host_chan1 0 1meg
RHOSTC0 host_chan0 host_hi 1meg
RHOSTG1 host_gate1 0 1meg
RHOSTG0 host_gate0 0 1meg
* --- into the logic
ADIGIN [dig_rst_n osc_d host_mode host_ref host_chan1 host_chan0 host_gate1 host_gate0]
+ [c_rst_n c_osc c_hmode c_href c_hchan1 c_hchan0 c_hgate1 c_hgate0] dig_adc
.model dig_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n)
* --- the logic and the bench's microcontroller
ADIG [c_clk c_rst_n c_osc c_hmode c_href c_hchan1 c_hchan0 c_hgate1 c_hgate0]
+ [c_en c_sel1 c_sel0 c_mode c_ref c_np19 c_np18 c_np17 c_np16 c_np15 c_np14 c_np13 c_np12 c_np11 c_np10 c_np9 c_np8 c_np7 c_np6 c_np5 c_np4 c_np3 c_np2 c_np1 c_np0
+ c_nc23 c_nc22 c_nc21 c_nc20 c_nc19 c_nc18 c_nc17 c_nc16 c_nc15 c_nc14 c_nc13 c_nc12 c_nc11 c_nc10 c_nc9 c_nc8 c_nc7 c_nc6 c_nc5 c_nc4 c_nc3 c_nc2 c_nc1 c_nc0
+ c_done c_busy c_st1 c_st0] dig_vvp
.model dig_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jujora_top_host.vvp"]
* --- out to the analog side
ADIGOUT [c_en c_sel1 c_sel0 c_mode c_ref c_done c_busy c_st1 c_st0] [dig_en_s dig_sel1_s dig_sel0_s
+ dig_mode_s dig_ref_s cnt_done cnt_busy cnt_status1 cnt_status0] dig_dac
ADIGNP [c_np19 c_np18 c_np17 c_np16 c_np15 c_np14 c_np13 c_np12 c_np11 c_np10 c_np9 c_np8 c_np7 c_np6 c_np5 c_np4 c_np3 c_np2 c_np1 c_np0]
+ [cnt_np19 cnt_np18 cnt_np17 cnt_np16 cnt_np15 cnt_np14 cnt_np13 cnt_np12 cnt_np11 cnt_np10 cnt_np9 cnt_np8 cnt_np7 cnt_np6 cnt_np5 cnt_np4 cnt_np3 cnt_np2 cnt_np1 cnt_np0] dig_dac
ADIGNC [c_nc23 c_nc22 c_nc21 c_nc20 c_nc19 c_nc18 c_nc17 c_nc16 c_nc15 c_nc14 c_nc13 c_nc12 c_nc11 c_nc10 c_nc9 c_nc8 c_nc7 c_nc6 c_nc5 c_nc4 c_nc3 c_nc2 c_nc1 c_nc0]
+ [cnt_nc23 cnt_nc22 cnt_nc21 cnt_nc20 cnt_nc19 cnt_nc18 cnt_nc17 cnt_nc16 cnt_nc15 cnt_nc14 cnt_nc13 cnt_nc12 cnt_nc11 cnt_nc10 cnt_nc9 cnt_nc8 cnt_nc7 cnt_nc6 cnt_nc5 cnt_nc4 cnt_nc3 cnt_nc2 cnt_nc1 cnt_nc0] dig_dac
.model dig_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=5n t_fall=5n)
RDIGEN dig_en_s en 1k
RDIGS1 dig_sel1_s sel1 1k
RDIGS0 dig_sel0_s sel0 1k
RDIGMODE dig_mode_s mode 1k
RDIGREF dig_ref_s ref 1k
.save v(cnt_done) v(cnt_busy) v(cnt_status1) v(cnt_status0) v(sel1) v(sel0) v(en) v(mode) v(ref)
.save v(cnt_np0) v(cnt_np1) v(cnt_np2) v(cnt_np3) v(cnt_np4) v(cnt_np5) v(cnt_np6) v(cnt_np7) v(cnt_np8) v(cnt_np9) v(cnt_np10) v(cnt_np11) v(cnt_np12) v(cnt_np13) v(cnt_np14) v(cnt_np15) v(cnt_np16) v(cnt_np17) v(cnt_np18) v(cnt_np19)
.save v(cnt_nc0) v(cnt_nc1) v(cnt_nc2) v(cnt_nc3) v(cnt_nc4) v(cnt_nc5) v(cnt_nc6) v(cnt_nc7) v(cnt_nc8) v(cnt_nc9) v(cnt_nc10) v(cnt_nc11) v(cnt_nc12) v(cnt_nc13) v(cnt_nc14) v(cnt_nc15) v(cnt_nc16) v(cnt_nc17) v(cnt_nc18) v(cnt_nc19) v(cnt_nc20) v(cnt_nc21) v(cnt_nc22) v(cnt_nc23)
