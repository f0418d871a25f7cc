// jujora_digital_tb: self-checking Icarus bench of the channel's logic (rtl/jujora_digital.sv: the
// APB3 registers and the reciprocal counter) around a reference model written here.
//
// The bench plays the microcontroller (an APB3 master with read and write tasks), the channel (an
// oscillator whose period follows the selected input, RREF's with REF, a capacitive sensor's with
// MODE, and which runs only while EN is high, after a 20 us start-up), and the 10 MHz CLK. Every
// register read over APB is compared with the reference model at the CLK of the read; the pins
// en, sel, mode, ref and irq are compared with it at every CLK.
//
// The reference model is behavioural and works from the counter's and the registers' documented
// behaviour (the headers of rtl/jujora_counter.sv and rtl/jujora_regs.sv), not from their flops:
// each CLK it takes what the bench wrote over APB and the OSC level the bench sampled at the CLK
// edge, and keeps the conversion as times in CLK (when the last channel change or EN rise was, when
// the last edge was, when counting began) from which the counts, the status, the settling wait,
// the watchdog and the gate follow. An OSC rising edge that falls between CLK edges j-3 and j-2 is
// acted upon at CLK j (the two-flop synchroniser and the edge detector: 2..3 CLK, the same for
// every edge). Ended conversions with a running OSC are also checked against the truth: n_clk
// within 1 CLK of n_per OSC periods, and the gate met.
//
// Cases: reset values and reads of every register; writes, read-back, reserved bits, read-only
// registers and undefined or unaligned addresses (PSLVERR); every gate code (00 at 10 kOhm, at
// 4.3217 us and at 1 kOhm, 01 at 1 kOhm, 10 at 100 kOhm, 11 at 1 MOhm); OSC stuck low and stuck
// high (gate codes 00 and 11: the 2 ms watchdog); OSC stopping mid-gate; OSC at CLK/2.5
// (over_range) and at 2.2 MHz (ok); EN dropped for 1 ms mid-conversion (no_osc, never a good
// reading, and the next conversion waits from EN's rise); SEL changed while busy (held until done,
// then the wait restarts); MODE and REF, each a channel change: written while idle (the pins and
// STATUS follow, and the conversion waits 50 us or 0.5 ms from the change and drops its first
// period, timed at the device's own done against the change at its pins), and written while busy
// (held until done, then a new wait), with the readings of a capacitive sensor and of RREF; START
// written again and again while busy (one conversion); the done interrupt, its enable and its
// write-1-to-clear clear; a reset mid-conversion.
//
// Reset test: with every input but PSEL unknown (the APB master holds PSEL low, the bus idle),
// every output bit of jujora_digital that is X or Z while PRESETn is low and after it rises, and
// every X or Z bit of the first reads of every register after reset, counts into reset_x.
//
// Prints a line for each failed check (`FAIL <case>: ...`), then `reset_x = N` and
// `failures = N`, and last `logic bench jujora_digital_tb: end` (make logic-bench fails without it).
// Listed misses (cases that fail and stay in): none.

`timescale 1ns/1ps

module jujora_digital_tb;

  localparam real TCLK = 100.0;               // ns, 10 MHz
  localparam int SETTLE = 5000;               // CLK: the wait with gate codes 01, 10, 11
  localparam int SETTLE_BENCH = 500;          // CLK: the wait with gate code 00
  localparam int WATCHDOG = 20000;            // CLK without an edge while busy
  localparam int MIN_PERIOD = 4;              // CLK: shorter counted periods are over_range
  localparam int N_PER_TOP = (1 << 20) - 1, N_CLK_TOP = (1 << 24) - 1;
  localparam real STARTUP_NS = 20000.0;       // the channel's oscillator starts 20 us after EN

  localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h04, A_N_PER = 8'h08, A_N_CLK = 8'h0C,
                         A_INT_STATUS = 8'h10, A_INT_ENABLE = 8'h14;
  localparam logic [1:0] OK = 2'b00, NO_OSC = 2'b01, OVER_RANGE = 2'b10, OVERFLOW = 2'b11;

  function automatic int gate_clk_of(input logic [1:0] g);
    case (g)
      2'b00: return 250;
      2'b01: return 25_000;
      2'b10: return 250_000;
      default: return 2_500_000;
    endcase
  endfunction

  // CTRL with MODE and REF
  function automatic logic [31:0] ctrl_mr(input logic en, input logic [1:0] chan,
                                         input logic [1:0] gate, input logic start,
                                         input logic mode, input logic ref_);
    return {18'd0, ref_, mode, 2'b00, gate, 2'b00, chan, 2'b00, start, en};
  endfunction

  // CTRL in the resistive mode on the selected input (MODE 0, REF 0)
  function automatic logic [31:0] ctrl(input logic en, input logic [1:0] chan,
                                      input logic [1:0] gate, input logic start);
    return ctrl_mr(en, chan, gate, start, 1'b0, 1'b0);
  endfunction

  // --- the device ----------------------------------------------------------------------------
  logic clk = 1'b0, presetn, psel, penable, pwrite, osc;
  logic [7:0] paddr;
  logic [31:0] pwdata, prdata;
  logic pready, pslverr, irq, en;
  logic [1:0] sel;
  logic mode, ref_pin;                       // the pins mode and ref

  jujora_digital dut (.pclk(clk), .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
                      .pready, .pslverr, .irq, .osc, .en, .sel, .mode, .\ref (ref_pin));

  always #(TCLK / 2) clk = ~clk;             // rising edges at 50 + 100 k ns

  int failures = 0, reset_x = 0;
  bit count_x = 0;                           // count X in reads into reset_x

  task automatic fail(input string name, input string what);
    failures++;
    $display("FAIL %s: %s", name, what);
  endtask

  task automatic check(input bit ok, input string name, input string what);
    if (!ok) fail(name, what);
  endtask

  // --- the channel's oscillator --------------------------------------------------------------
  // osc_mode: 0 runs at the period of the selected input (or period_ns when it is > 0) while EN
  // is high, 20 us after EN rose: with MODE high that of a 10 pF capacitive sensor (8.5 us), with
  // REF high (MODE low) that of RREF (10 kOhm, 5 us); 1 stuck low; 2 stuck high. Edges fall at ideal times from the
  // last (re)start, moved 2 ns off where one would come within 1 ns of a rising CLK edge.
  real chan_period_ns[4] = '{500.0, 5000.0, 50000.0, 500000.0};   // 1 k, 10 k, 100 k, 1 MOhm
  localparam real CAP_PERIOD_NS = 8500.0;    // MODE 1: a 10 pF sensor
  localparam real REF_PERIOD_NS = 5000.0;    // REF 1: RREF, 10 kOhm
  real period_ns = 0.0;
  int osc_mode = 1;
  realtime t_en_rise = 0;
  always @(posedge en) t_en_rise = $realtime;

  function automatic real off_clk(input real t);
    real m = t - 50.0 - 100.0 * $floor((t - 50.0) / 100.0);
    return (m < 1.0 || m > 99.0) ? t + 2.0 : t;
  endfunction

  // the period of what the pins select
  function automatic real chan_period(input logic [1:0] s, input logic m, input logic r);
    if (m === 1'b1) return CAP_PERIOD_NS;
    if (r === 1'b1) return REF_PERIOD_NS;
    return chan_period_ns[s];
  endfunction

  function automatic real osc_period();
    return (period_ns > 0.0) ? period_ns : chan_period(sel, mode, ref_pin);
  endfunction

  initial begin : oscillator
    real p, t0, t;
    longint k;
    bit running;
    running = 0;
    osc = 1'bx;                              // unknown until the first reset ends
    wait (presetn === 1'b1);
    forever begin
      if (osc_mode == 0 && en === 1'b1 && ^{sel, mode, ref_pin} !== 1'bx && $realtime - t_en_rise >= STARTUP_NS) begin
        if (!running || osc_period() != p) begin
          running = 1;
          p = osc_period();
          t0 = $realtime;
          k = 0;
          if (osc !== 1'b1) osc = 1'b0;
        end
        k++;
        t = off_clk(t0 + k * p / 2.0);
        #(t - $realtime);
        if (osc_mode == 0 && en === 1'b1) osc = ~osc;
        else running = 0;
      end else begin
        running = 0;
        if (osc_mode == 2) osc = 1'b1;
        else if (osc_mode == 1 || en === 1'b0 || osc_mode == 0) osc = 1'b0;
        // next look at 13.7 ns past a multiple of 100 ns: never at a rising CLK edge
        t = 100.0 * $floor(($realtime - 13.7) / 100.0 + 1.0) + 13.7;
        #(t - $realtime);
      end
    end
  end

  // --- CLK count and OSC samples ---------------------------------------------------------------
  int clk_idx = 0;                           // number of the last rising CLK edge
  int t_chan_pin = 0;                        // CLK at which sel, mode or ref last moved (pins)
  int t_done_dut = 0;                        // CLK at which the device's counter last raised done
  always @(sel or mode or ref_pin) t_chan_pin = clk_idx;
  always @(posedge dut.done) t_done_dut = clk_idx;
  bit s0, s1, s2, s3;                        // OSC at CLK edges j, j-1, j-2, j-3
  always @(posedge clk) begin
    clk_idx = clk_idx + 1;
    if (presetn !== 1'b1) {s0, s1, s2, s3} = 4'b0;
    else {s3, s2, s1, s0} = {s2, s1, s0, osc === 1'b1};
  end

  // --- the reference model ---------------------------------------------------------------------
  // registers
  bit m_en, m_start, m_ie, m_if, m_mode, m_ref;
  logic [1:0] m_chan, m_gate;
  // counter
  bit m_busy, m_done, m_armed, m_en_prev, m_over_range, m_overflow;
  logic [1:0] m_sel, m_status, m_gate_q;
  bit m_mode_h, m_ref_h;  // the held mode and reference request
  int m_n_per, m_n_clk;
  int t_quiet;            // CLK of the last channel change (SEL, MODE or REF), EN rise, or CLK
                          // with EN low
  int t_edge;             // CLK of the last acted-on edge while busy (or of the last idle CLK)
  int t_first;            // CLK of the first counted edge
  int t_counted;          // CLK of the last counted edge
  int phase;              // 0 idle, 1 settling wait, 2 waiting for the arming edge,
                          // 3 the dropped period, 4 counting
  bit m_done_1, m_done_2; // done after the last two CLK, for the interrupt
  int m_conversions = 0;  // conversions begun
  int clear_at_end = 0;   // clears of DONE_IF written on the CLK at which a conversion ended

  // the write that ends at CLK w_clk (APB), applied after that CLK's step
  bit w_valid = 0;
  int w_clk;
  logic [7:0] w_addr;
  logic [31:0] w_data;

  task automatic model_reset();
    m_en = 0; m_start = 0; m_ie = 0; m_if = 0; m_chan = 0; m_gate = 0; m_mode = 0; m_ref = 0;
    m_mode_h = 0; m_ref_h = 0;
    m_busy = 0; m_done = 0; m_armed = 1; m_en_prev = 0; m_over_range = 0; m_overflow = 0;
    m_sel = 0; m_status = OK; m_gate_q = 0; m_n_per = 0; m_n_clk = 0;
    t_quiet = clk_idx; t_edge = clk_idx; t_first = 0; t_counted = 0; phase = 0;
    m_done_1 = 0; m_done_2 = 0;
  endtask

  function automatic bit writable(input logic [7:0] a);
    return a == A_CTRL || a == A_INT_STATUS || a == A_INT_ENABLE;
  endfunction

  function automatic bit known(input logic [7:0] a);
    return writable(a) || a == A_STATUS || a == A_N_PER || a == A_N_CLK;
  endfunction

  // the register as the model has it now
  function automatic logic [31:0] model_reg(input logic [7:0] a);
    case (a)
      A_CTRL:       return ctrl_mr(m_en, m_chan, m_gate, 1'b0, m_mode, m_ref);
      A_STATUS:     return {24'd0, m_ref_h, m_mode_h, m_sel, m_status, m_done, m_busy};
      A_N_PER:      return m_n_per;
      A_N_CLK:      return m_n_clk;
      A_INT_STATUS: return {31'd0, m_if};
      A_INT_ENABLE: return {31'd0, m_ie};
      default:      return 32'd0;
    endcase
  endfunction

  // one CLK of the model: the CLK edge j = clk_idx, with the inputs as they were before it
  // (a static task with int times: it runs at every CLK, and Icarus is quicker without a frame
  // a call; 2^31 CLK are 214 s, far beyond the bench)
  int j, settled, since_edge, counted_clk, wait_clk;
  bit rise, begin_conv, chan_change, finish, done_rise;
  logic [1:0] code;
  task model_step();
    j = clk_idx;
    rise = s2 && !s3;
    begin_conv = !m_busy && m_start && m_armed;
    chan_change = !m_busy && {m_ref, m_mode, m_chan} != {m_ref_h, m_mode_h, m_sel};
    settled = j - 1 - t_quiet;                     // CLK quiet before this edge
    since_edge = j - 1 - t_edge;                   // CLK without an edge before this edge
    counted_clk = j - t_first;                     // CLK counted before this edge
    wait_clk = (m_gate_q == 2'b00) ? SETTLE_BENCH : SETTLE;
    finish = 0;
    code = OK;
    done_rise = m_done_1 && !m_done_2;

    if (m_busy) begin
      if (!m_en || (since_edge >= WATCHDOG - 1 && !rise)) begin
        finish = 1;
        code = NO_OSC;
      end else if (phase == 4 && rise && counted_clk >= gate_clk_of(m_gate_q)) begin
        finish = 1;
        if (m_overflow || m_n_per == N_PER_TOP || counted_clk >= N_CLK_TOP) code = OVERFLOW;
        else if (m_over_range || j - t_counted < MIN_PERIOD) code = OVER_RANGE;
        else code = OK;
      end
    end

    // the quiet time restarts at a channel change, an EN rise, and at every CLK with EN low
    if (!m_en || chan_change || (m_en && !m_en_prev)) t_quiet = j;
    if (!m_busy || rise) t_edge = j;
    if (chan_change) begin
      m_sel = m_chan;
      m_mode_h = m_mode;
      m_ref_h = m_ref;
    end
    if (!m_start) m_armed = 1;
    m_en_prev = m_en;

    m_done_2 = m_done_1;
    if (begin_conv) begin
      m_busy = 1; m_done = 0; m_status = OK; m_n_per = 0; m_n_clk = 0; m_gate_q = m_gate;
      m_armed = 0; m_over_range = 0; m_overflow = 0; phase = 1;
      m_conversions++;
    end else if (finish) begin
      m_busy = 0; m_done = 1; m_status = code; phase = 0;
      if (code != NO_OSC) begin
        if (m_n_per < N_PER_TOP) m_n_per++;
        m_n_clk = (counted_clk < N_CLK_TOP) ? counted_clk : N_CLK_TOP;
      end
    end else
      case (phase)
        1: if (settled >= wait_clk) phase = 2;
        2: if (rise) phase = 3;
        3: if (rise) begin phase = 4; t_first = j; t_counted = j; end
        4: begin
             if (counted_clk + 1 > N_CLK_TOP) m_overflow = 1;
             if (rise) begin
               if (j - t_counted < MIN_PERIOD) m_over_range = 1;
               if (m_n_per == N_PER_TOP) m_overflow = 1;
               else m_n_per++;
               m_n_clk = (counted_clk < N_CLK_TOP) ? counted_clk : N_CLK_TOP;
               t_counted = j;
             end
           end
        default: ;
      endcase
    m_done_1 = m_done;

    // registers: the START pulse lasts one CLK; the end of a conversion wins over a clear
    m_start = 0;
    if (done_rise) m_if = 1;
    if (w_valid && w_clk == j) begin
      w_valid = 0;
      if (w_addr == A_CTRL) begin
        m_en = w_data[0];
        m_start = w_data[1];
        m_chan = w_data[5:4];
        m_gate = w_data[9:8];
        m_mode = w_data[12];
        m_ref = w_data[13];
      end
      if (w_addr == A_INT_ENABLE) m_ie = w_data[0];
      if (w_addr == A_INT_STATUS && w_data[0] && !done_rise) m_if = 0;
      if (w_addr == A_INT_STATUS && w_data[0] && done_rise) clear_at_end++;
    end else if (w_valid && w_clk < j) begin
      fail("model", "a write was not applied");
      w_valid = 0;
    end
  endtask

  // the model steps at each falling CLK edge, on the rising edge just gone; then the pins, which
  // moved at that rising edge, against it (each run of mismatches counts once). A CLK inside the
  // gate with no edge, no write, EN high and no limit near changes nothing in the model: such a
  // run of CLK (the long gates' time in Icarus) is passed over by the short way
  bit bad_en = 0, bad_sel = 0, bad_irq = 0, bad_mode = 0, bad_ref = 0;
  bit m_quiet = 0;
  int quiet_until = 0;
  string case_name = "reset";
  always @(negedge clk)
    if (presetn !== 1'b1) model_reset();
    else begin
      if (!(m_quiet && !(s2 && !s3) && !w_valid && clk_idx < quiet_until)) begin
        model_step();
        m_quiet = m_busy && phase == 4 && !m_start && m_en && m_en_prev && m_done_1 == m_done_2;
        quiet_until = (t_edge + WATCHDOG - 1 < t_first + N_CLK_TOP - 1) ? t_edge + WATCHDOG - 1
                                                                       : t_first + N_CLK_TOP - 1;
      end
      if ({en, sel, mode, ref_pin, irq} !== {m_en, m_sel, m_mode_h, m_ref_h, m_if && m_ie}) begin
        if ((en !== m_en) && !bad_en) fail(case_name, $sformatf("pin en %b, model %b", en, m_en));
        if ((sel !== m_sel) && !bad_sel)
          fail(case_name, $sformatf("pin sel %b, model %b", sel, m_sel));
        if ((mode !== m_mode_h) && !bad_mode)
          fail(case_name, $sformatf("pin mode %b, model %b", mode, m_mode_h));
        if ((ref_pin !== m_ref_h) && !bad_ref)
          fail(case_name, $sformatf("pin ref %b, model %b", ref_pin, m_ref_h));
        if ((irq !== (m_if && m_ie)) && !bad_irq)
          fail(case_name, $sformatf("pin irq %b, model %b", irq, m_if && m_ie));
        bad_en = en !== m_en;
        bad_sel = sel !== m_sel;
        bad_mode = mode !== m_mode_h;
        bad_ref = ref_pin !== m_ref_h;
        bad_irq = irq !== (m_if && m_ie);
      end else begin
        bad_en = 0;
        bad_sel = 0;
        bad_mode = 0;
        bad_ref = 0;
        bad_irq = 0;
      end
    end

  // --- the APB master ------------------------------------------------------------------------
  // a transfer: setup from a falling CLK edge, access from the next; the slave's outputs are
  // sampled 25 ns into the access CLK, and the bus is released 1 ns after the CLK edge that ends it
  task automatic apb(input bit write, input logic [7:0] a, input logic [31:0] d,
                     output logic [31:0] rd, output logic err, output logic [31:0] want);
    @(negedge clk);
    psel = 1; penable = 0; pwrite = write; paddr = a; pwdata = write ? d : 32'hx;
    @(negedge clk);
    penable = 1;
    if (write) begin
      w_valid = known(a) && writable(a);
      w_clk = clk_idx + 1;
      w_addr = a;
      w_data = d;
    end
    #25;
    rd = prdata;
    err = pslverr;
    want = model_reg(a);                     // the model stepped at the start of this CLK
    if (pready !== 1'b1) fail(case_name, $sformatf("PREADY %b in an access", pready));
    if (count_x) begin
      for (int i = 0; i < 32; i++) if (rd[i] !== 1'b0 && rd[i] !== 1'b1) reset_x++;
      if (err !== 1'b0 && err !== 1'b1) reset_x++;
    end
    @(posedge clk);
    #1;
    psel = 0; penable = 0; pwrite = 0; paddr = 8'h00; pwdata = 32'h0;
  endtask

  // a write, with PSLVERR checked against the register map
  task automatic wr(input logic [7:0] a, input logic [31:0] d);
    logic [31:0] rd, want;
    logic err;
    apb(1, a, d, rd, err, want);
    check(err === !(known(a) && writable(a)), case_name,
          $sformatf("write 0x%02h: PSLVERR %b", a, err));
    check(rd === 32'h0, case_name, $sformatf("write 0x%02h: PRDATA %h, not 0", a, rd));
  endtask

  // a read, checked against the model at the CLK it was read; returns the value
  task automatic rd_check(input logic [7:0] a, output logic [31:0] v);
    logic err;
    logic [31:0] want;
    apb(0, a, 32'h0, v, err, want);
    check(v === want, case_name, $sformatf("read 0x%02h: %h, model %h", a, v, want));
    check(err === !known(a), case_name, $sformatf("read 0x%02h: PSLVERR %b", a, err));
  endtask

  logic [31:0] scratch;
  task automatic rd(input logic [7:0] a);
    rd_check(a, scratch);
  endtask

  // every register against the model
  task automatic check_all();
    rd(A_CTRL); rd(A_STATUS); rd(A_N_PER); rd(A_N_CLK); rd(A_INT_STATUS); rd(A_INT_ENABLE);
  endtask

  // n CLK, to a falling edge (one wait for the rest: quicker in Icarus than n of them)
  task automatic clocks(input int n);
    if (n > 0) begin
      @(negedge clk);
      #((n - 1) * TCLK);
    end
  endtask

  // --- conversions -----------------------------------------------------------------------------
  // wait for the model's conversion to end (at most max_clk), reading STATUS every `poll` CLK,
  // then two CLK for the interrupt, then every register
  task automatic wait_end(input int max_clk, input int poll);
    int n = 0;
    logic [31:0] v;
    while (n < max_clk) begin
      rd_check(A_STATUS, v);
      if (v[1] === 1'b1) break;
      clocks(poll);
      n += poll + 2;
    end
    if (!(v[1] === 1'b1)) fail(case_name, $sformatf("no DONE within %0d CLK", max_clk));
    clocks(3);
    check_all();
  endtask

  // the status as read, against the specification's expectation
  task automatic expect_status(input logic [1:0] code);
    logic [31:0] v;
    rd_check(A_STATUS, v);
    check(v[1:0] === 2'b10, case_name, $sformatf("BUSY/DONE %b, expected done", v[1:0]));
    check(v[3:2] === code, case_name, $sformatf("status %b, expected %b", v[3:2], code));
  endtask

  // an ended conversion of a running OSC against the truth: n_clk within 1 CLK of n_per periods,
  // and n_clk from the gate to the gate plus a period
  task automatic expect_truth(input real p_ns, input logic [1:0] g);
    logic [31:0] np, nc;
    real truth;
    rd_check(A_N_PER, np);
    rd_check(A_N_CLK, nc);
    truth = np * p_ns / TCLK;
    $display("%s: n_per = %0d, n_clk = %0d, truth %.2f CLK", case_name, np, nc, truth);
    check(np > 0 && nc - truth <= 1.0 && truth - nc <= 1.0, case_name,
          $sformatf("n_clk %0d against %.2f CLK", nc, truth));
    check(nc >= gate_clk_of(g) && nc <= gate_clk_of(g) + p_ns / TCLK + 1.0, case_name,
          $sformatf("n_clk %0d outside the gate %0d plus a period", nc, gate_clk_of(g)));
  endtask

  // a conversion on channel `chan` with gate code g, MODE m and REF r, started with the channel's
  // selection in the same write (the wait counts from the last change of the channel or rise of
  // EN); STATUS is polled a few hundred times over the gate
  task automatic convert_mr(input string name, input logic [1:0] chan, input logic [1:0] g,
                            input logic [1:0] code, input logic m, input logic r);
    real p = (period_ns > 0.0) ? period_ns : chan_period(chan, m, r);
    int poll = (gate_clk_of(g) / 200 > 50) ? gate_clk_of(g) / 200 : 50;
    case_name = name;
    wr(A_CTRL, ctrl_mr(1, chan, g, 1, m, r));
    wait_end(SETTLE + gate_clk_of(g) + 4 * int'(p / TCLK) + WATCHDOG + poll, poll);
    expect_status(code);
    if (code == OK) expect_truth(p, g);
  endtask

  // the same in the resistive mode on the selected input
  task automatic convert(input string name, input logic [1:0] chan, input logic [1:0] g,
                         input logic [1:0] code);
    convert_mr(name, chan, g, code, 1'b0, 1'b0);
  endtask

  // the conversion that has just ended waited out the settling wait after the last channel change
  // at the pins (CLK t_chan_pin) and dropped its first period: the device's own done came no
  // sooner than the wait, a period and the gate after the change, and no later than the wait,
  // three periods (the arming edge, the dropped period, the closing edge) and the gate
  task automatic expect_wait(input real p_ns, input logic [1:0] g);
    int wait_clk = (g == 2'b00) ? SETTLE_BENCH : SETTLE;
    int p = int'(p_ns / TCLK);
    int d = t_done_dut - t_chan_pin;
    check(d >= wait_clk + p + gate_clk_of(g), case_name,
          $sformatf("done %0d CLK after the change, before the %0d CLK wait and a period", d,
                    wait_clk));
    check(d <= wait_clk + 3 * p + gate_clk_of(g) + 10, case_name,
          $sformatf("done %0d CLK after the change, later than a %0d CLK wait allows", d,
                    wait_clk));
  endtask

  // the reset released: every output known, every register read against the model and as 0
  task automatic release_reset();
    logic [31:0] v;
    #20 presetn = 1;
    clocks(3);
    reset_x += unknown_outputs();
    count_x = 1;
    check_all();
    for (int a = 0; a < 6; a++) begin
      rd_check(8'(4 * a), v);
      check(v === 32'h0, case_name, $sformatf("register 0x%02h reads %h after reset", 4 * a, v));
    end
    count_x = 0;
  endtask

  // --- the cases -------------------------------------------------------------------------------
  logic [7:0] bad_addr[8] = '{8'h18, 8'h1C, 8'h40, 8'hFC, 8'h01, 8'h02, 8'h06, 8'h13};

  initial begin
    logic [31:0] v;
    int conv0;
    longint t0;

    // --- reset with every input but PSEL unknown --------------------------------------------
    case_name = "reset";
    psel = 0;
    penable = 1'bx; pwrite = 1'bx; paddr = 8'hxx; pwdata = 32'hx;
    presetn = 0;
    #1;
    reset_x += unknown_outputs();
    clocks(3);
    reset_x += unknown_outputs();
    check(prdata === 0 && pslverr === 0 && pready === 1 && irq === 0 && en === 0 && sel === 0
          && mode === 0 && ref_pin === 0, "reset", "outputs not at their reset values");
    penable = 0; pwrite = 0; paddr = 0; pwdata = 0;
    @(negedge clk);
    case_name = "reset_reads";
    release_reset();

    // --- register reads and writes ----------------------------------------------------------
    case_name = "registers";
    // every field that takes writes, and the reserved bits (START left 0: no conversion)
    wr(A_CTRL, 32'hFFFF_FFFD);
    rd_check(A_CTRL, v);
    check(v === 32'h0000_3331, case_name, $sformatf("CTRL reads %h after all ones", v));
    rd_check(A_STATUS, v);
    check(v[7:4] === 4'b1111, case_name,
          $sformatf("STATUS.REF, MODE, SEL %b after all ones, expected 1111", v[7:4]));
    check(mode === 1'b1 && ref_pin === 1'b1, case_name, "mode or ref did not follow while idle");
    wr(A_INT_ENABLE, 32'hFFFF_FFFF);
    rd_check(A_INT_ENABLE, v);
    check(v === 32'h1, case_name, $sformatf("INT_ENABLE reads %h after all ones", v));
    wr(A_INT_STATUS, 32'hFFFF_FFFF);          // nothing to clear
    wr(A_CTRL, ctrl(0, 2'b10, 2'b01, 0));
    rd_check(A_CTRL, v);
    check(v === 32'h0000_0120, case_name, $sformatf("CTRL reads %h", v));
    clocks(2);
    check(sel === 2'b10 && en === 1'b0 && mode === 1'b0 && ref_pin === 1'b0, case_name,
          "sel, mode or ref did not follow CTRL while idle");
    rd_check(A_STATUS, v);
    check(v[7:4] === 4'b0010, case_name,
          $sformatf("STATUS.REF, MODE, SEL %b, expected 0010", v[7:4]));
    // read-only registers keep their value and answer with PSLVERR
    wr(A_STATUS, 32'hFFFF_FFFF);
    wr(A_N_PER, 32'hFFFF_FFFF);
    wr(A_N_CLK, 32'hFFFF_FFFF);
    // undefined and unaligned addresses: read 0 with PSLVERR, and a write there changes nothing
    foreach (bad_addr[i]) begin
      rd(bad_addr[i]);
      wr(bad_addr[i], 32'hFFFF_FFFF);
    end
    check_all();
    wr(A_INT_ENABLE, 32'h0);
    wr(A_CTRL, 32'h0);
    check_all();

    // --- every gate code ----------------------------------------------------------------------
    osc_mode = 0;
    period_ns = 0.0;
    case_name = "enable_in1";
    wr(A_CTRL, ctrl(1, 2'b01, 2'b00, 0));     // the channel on, IN1 (10 kOhm)
    clocks(600);
    convert("gate00_10k", 2'b01, 2'b00, OK);
    convert("gate00_10k_again", 2'b01, 2'b00, OK);
    period_ns = 4321.7;
    convert("gate00_4u3217", 2'b01, 2'b00, OK);
    period_ns = 0.0;
    convert("gate00_1k", 2'b00, 2'b00, OK);   // channel change: waits 50 us
    convert("gate01_1k", 2'b00, 2'b01, OK);
    convert("gate10_100k", 2'b10, 2'b10, OK);
    convert("gate11_1M", 2'b11, 2'b11, OK);

    // --- OSC stuck and stopping ---------------------------------------------------------------
    osc_mode = 1;
    convert("osc_stuck_low", 2'b01, 2'b00, NO_OSC);
    convert("osc_stuck_low_gate11", 2'b01, 2'b11, NO_OSC);
    osc_mode = 2;
    convert("osc_stuck_high", 2'b01, 2'b00, NO_OSC);
    convert("osc_stuck_high_gate11", 2'b01, 2'b11, NO_OSC);

    case_name = "osc_stops_mid_gate";
    osc_mode = 0;
    clocks(200);
    wr(A_CTRL, ctrl(1, 2'b01, 2'b01, 1));
    clocks(SETTLE + 10000);                    // 1 ms into the 2.5 ms gate
    rd_check(A_STATUS, v);
    check(v[0] === 1'b1, case_name, "not busy 1 ms into the gate");
    osc_mode = 1;
    wait_end(WATCHDOG + 500, 50);
    expect_status(NO_OSC);
    osc_mode = 0;

    // --- OSC at CLK/2.5 and at 2.2 MHz --------------------------------------------------------
    period_ns = 2.5 * TCLK;
    convert("osc_clk_over_2u5", 2'b00, 2'b00, OVER_RANGE);
    period_ns = 1000.0 / 2.2;
    convert("osc_2m2", 2'b00, 2'b00, OK);
    convert("osc_2m2_gate01", 2'b00, 2'b01, OK);
    period_ns = 0.0;

    // --- EN dropped for 1 ms mid-conversion ---------------------------------------------------
    case_name = "en_dropped_1ms";
    wr(A_CTRL, ctrl(1, 2'b01, 2'b01, 0));
    clocks(6000);
    wr(A_CTRL, ctrl(1, 2'b01, 2'b01, 1));
    clocks(SETTLE + 3000);                     // well into the gate
    rd_check(A_STATUS, v);
    check(v[0] === 1'b1, case_name, "not busy before EN drops");
    wr(A_CTRL, ctrl(0, 2'b01, 2'b01, 0));
    t0 = clk_idx;
    clocks(3);
    expect_status(NO_OSC);
    // EN low for 1 ms: no reading, and never a good status
    while (clk_idx - t0 < 10000) begin
      rd_check(A_STATUS, v);
      check(v[3:2] === NO_OSC && v[1] === 1'b1, case_name, "a status other than no_osc, EN low");
      clocks(500);
    end
    wr(A_CTRL, ctrl(1, 2'b01, 2'b01, 0));
    clocks(20);
    expect_status(NO_OSC);                     // EN back: nothing starts by itself
    check_all();
    // the next conversion waits 0.5 ms from EN's rise and reads well
    convert("en_dropped_1ms_next", 2'b01, 2'b01, OK);

    // --- SEL changed while busy: held until done ----------------------------------------------
    case_name = "sel_change_while_busy";
    wr(A_CTRL, ctrl(1, 2'b01, 2'b00, 1));     // IN1, long settled: counting within 100 CLK
    clocks(100);
    wr(A_CTRL, ctrl(1, 2'b10, 2'b00, 0));     // IN2 requested while busy
    clocks(20);
    check(sel === 2'b01, case_name, "sel followed CHAN while busy");
    rd_check(A_STATUS, v);
    check(v[0] === 1'b1 && v[5:4] === 2'b01, case_name, "not busy, or STATUS.SEL moved");
    rd(A_CTRL);
    wait_end(SETTLE + 1000, 20);
    expect_status(OK);
    expect_truth(5000.0, 2'b00);
    clocks(3);
    check(sel === 2'b10, case_name, "sel did not take CHAN after done");
    // the next conversion on IN2 (100 kOhm) waits 50 us from the change
    convert("sel_change_next", 2'b10, 2'b00, OK);

    // --- MODE and REF: each a channel change --------------------------------------------------
    // MODE written alone while idle (IN1, long settled): the pin and STATUS.MODE follow at once;
    // a START 20 CLK later reads the capacitive sensor after a 50 us wait from the change
    case_name = "mode_idle";
    wr(A_CTRL, ctrl(1, 2'b01, 2'b00, 0));
    clocks(600);
    wr(A_CTRL, ctrl_mr(1, 2'b01, 2'b00, 0, 1, 0));
    clocks(3);
    check(mode === 1'b1 && ref_pin === 1'b0 && sel === 2'b01, case_name,
          "mode did not follow CTRL.MODE while idle");
    rd_check(A_STATUS, v);
    check(v[7:4] === 4'b0101, case_name,
          $sformatf("STATUS.REF, MODE, SEL %b, expected 0101", v[7:4]));
    clocks(20);
    convert_mr("mode_idle", 2'b01, 2'b00, OK, 1, 0);
    expect_wait(CAP_PERIOD_NS, 2'b00);
    // MODE back to 0 with START in the same write, gate code 01: a 0.5 ms wait, then IN1 again
    convert_mr("mode_back_gate01", 2'b01, 2'b01, OK, 0, 0);
    expect_wait(5000.0, 2'b01);
    // REF on IN0 (1 kOhm, long settled) with START: RREF's 5 us read in place of IN0's 0.5 us,
    // after a wait from the change
    wr(A_CTRL, ctrl(1, 2'b00, 2'b00, 0));
    clocks(600);
    convert_mr("ref_idle", 2'b00, 2'b00, OK, 0, 1);
    expect_wait(REF_PERIOD_NS, 2'b00);
    rd_check(A_STATUS, v);
    check(v[7:4] === 4'b1000, case_name,
          $sformatf("STATUS.REF, MODE, SEL %b, expected 1000", v[7:4]));
    convert_mr("ref_back_gate01", 2'b00, 2'b01, OK, 0, 0);
    expect_wait(500.0, 2'b01);

    // MODE written while busy (IN1): held until done, the resistive reading unchanged; then taken,
    // and the next conversion waits 50 us from the change and reads the capacitive sensor
    case_name = "mode_while_busy";
    wr(A_CTRL, ctrl(1, 2'b01, 2'b00, 1));
    clocks(100);
    wr(A_CTRL, ctrl_mr(1, 2'b01, 2'b00, 0, 1, 0));
    clocks(20);
    check(mode === 1'b0, case_name, "mode followed CTRL.MODE while busy");
    rd_check(A_STATUS, v);
    check(v[0] === 1'b1 && v[7:6] === 2'b00, case_name, "not busy, or STATUS.MODE moved");
    rd_check(A_CTRL, v);
    check(v[13:12] === 2'b01, case_name, $sformatf("CTRL.REF, MODE %b, expected 01", v[13:12]));
    wait_end(SETTLE + 1000, 20);
    expect_status(OK);
    expect_truth(5000.0, 2'b00);
    clocks(3);
    check(mode === 1'b1, case_name, "mode did not take CTRL.MODE after done");
    convert_mr("mode_while_busy_next", 2'b01, 2'b00, OK, 1, 0);
    expect_wait(CAP_PERIOD_NS, 2'b00);

    // REF written while busy (IN0, MODE back to 0 first): held until done; then taken, and the
    // next conversion waits 0.5 ms (gate code 01) from the change and reads RREF
    convert("mode_back_in0", 2'b00, 2'b00, OK);
    case_name = "ref_while_busy";
    wr(A_CTRL, ctrl(1, 2'b00, 2'b00, 1));
    clocks(100);
    wr(A_CTRL, ctrl_mr(1, 2'b00, 2'b00, 0, 0, 1));
    clocks(20);
    check(ref_pin === 1'b0, case_name, "ref followed CTRL.REF while busy");
    rd_check(A_STATUS, v);
    check(v[0] === 1'b1 && v[7:6] === 2'b00, case_name, "not busy, or STATUS.REF moved");
    wait_end(SETTLE + 1000, 20);
    expect_status(OK);
    expect_truth(500.0, 2'b00);
    clocks(3);
    check(ref_pin === 1'b1, case_name, "ref did not take CTRL.REF after done");
    convert_mr("ref_while_busy_next", 2'b00, 2'b01, OK, 0, 1);
    expect_wait(REF_PERIOD_NS, 2'b01);

    // MODE and REF both changed in one write (REF 1 -> 0, MODE 0 -> 1): one wait, then back
    convert_mr("mode_ref_together", 2'b00, 2'b00, OK, 1, 0);
    expect_wait(CAP_PERIOD_NS, 2'b00);
    convert("mode_ref_back", 2'b01, 2'b00, OK);
    expect_wait(5000.0, 2'b00);

    // --- START written again and again while busy ------------------------------------------
    case_name = "start_held";
    conv0 = m_conversions;
    // IN0 (1 kOhm) requested: a 50 us wait, then the 25 us gate; START written back to back
    // for 600 CLK, all while busy, gives one conversion
    wr(A_CTRL, ctrl(1, 2'b00, 2'b00, 0));
    repeat (300) wr(A_CTRL, ctrl(1, 2'b00, 2'b00, 1));
    check(m_busy, case_name, "the conversion ended while START was still written");
    wait_end(SETTLE + 1000, 20);
    expect_status(OK);
    expect_truth(500.0, 2'b00);
    check(m_conversions == conv0 + 1, case_name,
          $sformatf("%0d conversions began", m_conversions - conv0));
    // a START once done begins the next
    convert("start_after_done", 2'b00, 2'b00, OK);

    // --- the done interrupt, its enable and its clear -----------------------------------------
    case_name = "interrupt";
    wr(A_INT_STATUS, 32'h1);                   // clear what the cases above left
    wr(A_INT_ENABLE, 32'h1);
    check(irq === 1'b0, case_name, "irq high with DONE_IF cleared");
    wr(A_CTRL, ctrl(1, 2'b00, 2'b00, 1));
    t0 = clk_idx;
    while (irq !== 1'b1 && clk_idx - t0 < 2000) @(negedge clk);
    check(irq === 1'b1, case_name, "no irq at the end of a conversion");
    check_all();
    expect_status(OK);
    wr(A_INT_STATUS, 32'hFFFF_FFFE);           // writing 0 to DONE_IF clears nothing
    clocks(2);
    check(irq === 1'b1, case_name, "a write of 0 cleared DONE_IF");
    wr(A_INT_ENABLE, 32'h0);                   // masked: DONE_IF stays, irq falls
    clocks(2);
    check(irq === 1'b0, case_name, "irq high with DONE_IE low");
    rd(A_INT_STATUS);
    wr(A_INT_ENABLE, 32'h1);
    clocks(2);
    check(irq === 1'b1, case_name, "irq low with DONE_IF and DONE_IE set");
    wr(A_INT_STATUS, 32'h1);                   // cleared
    clocks(2);
    check(irq === 1'b0, case_name, "irq high after the clear");
    check_all();
    // a conversion with DONE_IE low sets DONE_IF, and irq stays low
    wr(A_INT_ENABLE, 32'h0);
    wr(A_CTRL, ctrl(1, 2'b00, 2'b00, 1));
    wait_end(SETTLE + 1000, 20);
    rd_check(A_INT_STATUS, v);
    check(v === 32'h1, case_name, "DONE_IF not set with DONE_IE low");
    check(irq === 1'b0, case_name, "irq high with DONE_IE low");
    // a clear written on the CLK at which a conversion ends: the end wins (irq stays high). Clears
    // written back to back around the end of four conversions, two of them one CLK later; the
    // model counts the CLK at which a clear met the end
    case_name = "interrupt_clear_at_end";
    wr(A_INT_ENABLE, 32'h1);
    for (int r = 0; r < 4; r++) begin
      wr(A_INT_STATUS, 32'h1);
      wr(A_CTRL, ctrl(1, 2'b00, 2'b00, 1));
      while (!(m_busy && phase == 4 && clk_idx - t_first >= 244)) @(negedge clk);
      if (r % 2) clocks(1);
      repeat (10) wr(A_INT_STATUS, 32'h1);
      wait_end(2000, 20);
      expect_status(OK);
    end
    check(clear_at_end > 0, case_name, "no clear met the end of a conversion");
    $display("%s: %0d clears met the end of a conversion", case_name, clear_at_end);
    wr(A_INT_STATUS, 32'h1);
    wr(A_INT_ENABLE, 32'h0);
    check_all();

    // --- a reset mid-conversion ---------------------------------------------------------------
    case_name = "reset_mid_conversion";
    wr(A_INT_ENABLE, 32'h1);
    wr(A_CTRL, ctrl(1, 2'b01, 2'b01, 1));
    clocks(SETTLE + 2000);
    rd_check(A_STATUS, v);
    check(v[0] === 1'b1, case_name, "not busy before the reset");
    #20 presetn = 0;
    #1;
    reset_x += unknown_outputs();
    check(prdata === 0 && pslverr === 0 && irq === 0 && en === 0 && sel === 0 && mode === 0
          && ref_pin === 0, case_name, "outputs not at their reset values");
    clocks(3);
    reset_x += unknown_outputs();
    release_reset();
    // and it converts again
    wr(A_CTRL, ctrl(1, 2'b01, 2'b00, 0));
    clocks(600);
    convert("after_reset", 2'b01, 2'b00, OK);

    $display("reset_x = %0d", reset_x);
    check(reset_x == 0, "reset", $sformatf("%0d bits X or Z after reset", reset_x));
    $display("failures = %0d", failures);
    $display("logic bench jujora_digital_tb: end");
    $finish;
  end

  // output bits of jujora_digital that are X or Z now
  function automatic int unknown_outputs();
    logic [39:0] all = {prdata, pready, pslverr, irq, en, sel, mode, ref_pin};
    int n = 0;
    for (int i = 0; i < $bits(all); i++) if (all[i] !== 1'b0 && all[i] !== 1'b1) n++;
    return n;
  endfunction

endmodule
