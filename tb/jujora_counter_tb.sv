// jujora_counter_tb: self-checking Icarus bench of the counter (rtl/jujora_counter.sv).
//
// CLK is 10 MHz; OSC_D is a square wave of a known period, started off the CLK grid so that no
// edge of it meets a CLK edge. Cases: known periods (5 us, 0.5 us, 4.3217 us, 450 ns) on the 25 us
// and 2.5 ms gates, n_clk within 1 CLK of n_per x period; the settling wait after a channel
// change or a rise of EN, 50 us with gate code 00 and 0.5 ms with the others, taken from the code
// held at start and counted from the change; OSC stuck low and stuck high; OSC stopping mid-gate;
// OSC at CLK/2.5; EN dropped for 1 ms during a 2.5 ms gate (no_osc, never a reading); SEL
// requested while busy; MODE and REF changed while idle (each a channel change: the wait, 50 us and
// 0.5 ms, and the dropped period) and requested while busy (held until done, then a new wait); a
// start held high; counts saturating; reset with every input unknown.
// Prints one line for each failed check (`FAIL <case>: ...`), then `reset_x = N` (output bits
// that were X or Z after reset) and `failures = N` (failed checks), and last
// `logic bench jujora_counter_tb: end` (make logic-bench fails without it).

`timescale 1ns/1ps

module jujora_counter_tb;

  localparam real TCLK = 100.0;         // ns
  localparam int SETTLE = 5000;         // CLK, the wait with gate codes 01, 10, 11
  localparam int SETTLE_BENCH = 500;    // CLK, the wait with gate code 00
  localparam int WATCHDOG = 20000;      // CLK
  localparam int GATE_25US = 250, GATE_2M5 = 25000;

  logic clk = 1'b0, rst_n, start, en, osc;
  logic [1:0] gate, sel_req;
  logic mode_req, ref_req;
  logic [1:0] sel, status;
  logic mode, ref_held;
  logic [19:0] n_per;
  logic [23:0] n_clk;
  logic done, busy;

  jujora_counter dut (.clk, .rst_n, .start, .gate, .en, .sel_req, .mode_req, .ref_req, .osc,
                      .sel, .mode, .\ref (ref_held), .n_per, .n_clk, .done, .busy, .status);

  always #(TCLK / 2) clk = ~clk;

  // --- OSC_D: mode 0 runs at osc_period_ns, 1 is stuck low, 2 stuck high ----------------------
  real osc_period_ns = 5000.0;
  int osc_mode = 1;
  initial begin
    osc = 1'bx;
    #13.7;                                 // off the CLK grid
    forever begin
      if (osc_mode == 0) begin
        osc = (osc === 1'b1) ? 1'b0 : 1'b1;
        #(osc_period_ns / 2);
      end else begin
        osc = (osc_mode == 2);
        #(TCLK / 4);
      end
    end
  end

  int failures = 0;
  int reset_x = 0;
  longint clk_count = 0;
  always @(posedge clk) clk_count <= clk_count + 1;

  task automatic fail(input string name, input string what);
    failures++;
    $display("FAIL %s: %s", name, what);
  endtask

  task automatic check(input bit ok, input string name, input string what);
    if (!ok) fail(name, what);
  endtask

  // one CLK, inputs change on the falling edge
  task automatic clocks(input int n);
    repeat (n) @(negedge clk);
  endtask

  // start pulse; returns the CLK count at the start
  task automatic pulse_start(input logic [1:0] g, output longint t0);
    @(negedge clk);
    gate = g;
    start = 1'b1;
    t0 = clk_count;
    @(negedge clk);
    start = 1'b0;
    gate = 2'bxx;                          // held inside while busy
  endtask

  // wait for done, at most max_clk; returns the CLK count at done
  task automatic wait_done(input string name, input int max_clk, output longint t1);
    int n = 0;
    while (!(done === 1'b1) && n < max_clk) begin
      @(negedge clk);
      n++;
    end
    t1 = clk_count;
    if (done !== 1'b1) fail(name, $sformatf("no done within %0d CLK", max_clk));
    check(busy === 1'b0, name, "busy high with done");
  endtask

  // a conversion of a running OSC: status ok, n_clk within 1 CLK of n_per x period, the gate met
  task automatic convert_known(input string name, input real period_ns, input logic [1:0] g,
                               input int gate_clk);
    longint t0, t1;
    real truth;
    osc_mode = 0;
    osc_period_ns = period_ns;
    pulse_start(g, t0);
    check(busy === 1'b1 && done === 1'b0, name, "busy not high or done not low after start");
    wait_done(name, SETTLE + gate_clk + 4 * int'(period_ns / TCLK) + 100, t1);
    truth = n_per * period_ns / TCLK;
    $display("%s: n_per = %0d, n_clk = %0d, truth = %.2f CLK, status = %b", name, n_per, n_clk,
             truth, status);
    check(status === 2'b00, name, $sformatf("status %b, expected ok", status));
    check(n_per > 0 && (n_clk - truth) <= 1.0 && (truth - n_clk) <= 1.0, name,
          $sformatf("n_clk %0d against %.2f", n_clk, truth));
    check(n_clk >= gate_clk && n_clk <= gate_clk + period_ns / TCLK + 1.0, name,
          $sformatf("n_clk %0d outside the gate %0d plus a period", n_clk, gate_clk));
  endtask

  // a conversion that must end with status no_osc within the watchdog time (plus the wait)
  task automatic convert_dead(input string name, input int mode);
    longint t0, t1;
    osc_mode = mode;
    clocks(10);
    pulse_start(2'b00, t0);
    wait_done(name, WATCHDOG + SETTLE + 100, t1);
    $display("%s: status = %b after %0d CLK", name, status, t1 - t0);
    check(status === 2'b01, name, $sformatf("status %b, expected no_osc", status));
    check(t1 - t0 >= WATCHDOG - 5 && t1 - t0 <= WATCHDOG + 10, name,
          $sformatf("ended after %0d CLK, not at the 2 ms watchdog", t1 - t0));
  endtask

  // a conversion started after a change (of sel, or a rise of en) at CLK t_change, with OSC at
  // 5 us (50 CLK): done no sooner than the wait, the dropped period and the gate, and no later
  // than the wait, up to three periods (arming, the dropped one, the closing edge) and the gate
  // a channel request {ref, mode, sel} while idle: the held sel, mode and ref must follow it within
  // 2 CLK; `lead` CLK after the change a conversion with gate code g starts, and must end with
  // status ok; returns the CLK counts at the change, the start and the end
  task automatic change_and_convert(input string name, input logic [3:0] c, input int lead,
                                    input logic [1:0] g, output longint t_change,
                                    output longint t0, output longint t1);
    @(negedge clk);
    {ref_req, mode_req, sel_req} = c;
    t_change = clk_count;
    clocks(2);
    check({ref_held, mode, sel} === c, name,
          $sformatf("ref, mode, sel %b%b%b did not follow the request %b while idle", ref_held,
                    mode, sel, c));
    clocks(lead - 2);
    pulse_start(g, t0);
    wait_done(name, SETTLE + (g == 2'b00 ? GATE_25US : GATE_2M5) + 300, t1);
    check(status === 2'b00, name, $sformatf("status %b, expected ok", status));
  endtask

  task automatic check_wait(input string name, input longint t_change, input longint t1,
                            input int wait_clk, input int gate_clk);
    check(t1 - t_change >= wait_clk + 50 + gate_clk, name,
          $sformatf("done %0d CLK after the change, before the %0d CLK wait ran out",
                    t1 - t_change, wait_clk));
    check(t1 - t_change <= wait_clk + 3 * 50 + gate_clk + 10, name,
          $sformatf("done %0d CLK after the change, later than a %0d CLK wait allows",
                    t1 - t_change, wait_clk));
  endtask

  // the selected channel (sel, mode, ref) never moves while busy
  logic [3:0] sel_at_start;
  int sel_moved = 0;
  always @(negedge clk) begin
    if (busy === 1'b1 && {ref_held, mode, sel} !== sel_at_start) sel_moved++;
    if (busy !== 1'b1) sel_at_start = {ref_held, mode, sel};
  end

  // output bits that are X or Z now
  function automatic int unknown_bits();
    logic [53:0] all = {sel, mode, ref_held, n_per, n_clk, done, busy, status};
    int n = 0;
    for (int i = 0; i < $bits(all); i++) if (all[i] !== 1'b0 && all[i] !== 1'b1) n++;
    return n;
  endfunction

  initial begin
    longint t0, t1, t_sel, t_en;
    string name;

    // --- reset with every input unknown ---------------------------------------------------------
    rst_n = 1'b0;
    start = 1'bx;
    gate = 2'bxx;
    en = 1'bx;
    sel_req = 2'bxx;
    mode_req = 1'bx;
    ref_req = 1'bx;
    #1;
    reset_x += unknown_bits();             // asynchronous reset: defined at once
    clocks(3);
    reset_x += unknown_bits();
    check(done === 1'b0 && busy === 1'b0 && status === 2'b00 && n_per === 0 && n_clk === 0
          && sel === 2'b00 && mode === 1'b0 && ref_held === 1'b0, "reset",
          "outputs not at their reset values");
    start = 1'b0;
    en = 1'b0;
    sel_req = 2'b01;
    mode_req = 1'b0;
    ref_req = 1'b0;
    osc_mode = 0;
    clocks(2);
    rst_n = 1'b1;
    clocks(3);
    reset_x += unknown_bits();
    check(sel === 2'b01, "reset", "sel did not take sel_req while idle");
    en = 1'b1;

    // --- known periods ----------------------------------------------------------------------------
    convert_known("osc_5us_gate_25us", 5000.0, 2'b00, GATE_25US);
    convert_known("osc_0u5_gate_25us", 500.0, 2'b00, GATE_25US);
    convert_known("osc_4u3217_gate_25us", 4321.7, 2'b00, GATE_25US);
    convert_known("osc_450ns_gate_25us", 450.0, 2'b00, GATE_25US);
    convert_known("osc_5us_gate_2m5", 5000.0, 2'b01, GATE_2M5);
    convert_known("osc_0u5_gate_2m5", 500.0, 2'b01, GATE_2M5);

    // --- the first conversion after a channel change waits and drops a period --------------------
    // gate code 00: 50 us from the change
    name = "settling_wait_gate_25us";
    osc_mode = 0;
    osc_period_ns = 5000.0;
    change_and_convert(name, 4'b0010, 2, 2'b00, t_sel, t0, t1);
    check_wait(name, t_sel, t1, SETTLE_BENCH, GATE_25US);

    // gate code 01: 0.5 ms from the change
    name = "settling_wait_gate_2m5";
    change_and_convert(name, 4'b0001, 2, 2'b01, t_sel, t0, t1);
    check_wait(name, t_sel, t1, SETTLE, GATE_2M5);

    // the wait counts from the change, not from the start: started 200 us after the change, gate
    // code 00 begins at once, gate code 01 still waits out 0.5 ms from the change
    name = "settling_wait_from_change_00";
    change_and_convert(name, 4'b0011, 2000, 2'b00, t_sel, t0, t1);
    check(t1 - t0 <= 3 * 50 + GATE_25US + 10, name,
          $sformatf("done %0d CLK after start: waited though 200 us had passed", t1 - t0));

    name = "settling_wait_from_change_01";
    change_and_convert(name, 4'b0010, 2000, 2'b01, t_sel, t0, t1);
    check_wait(name, t_sel, t1, SETTLE, GATE_2M5);

    // --- OSC stuck and stopping -------------------------------------------------------------------
    convert_dead("osc_stuck_low", 1);
    convert_dead("osc_stuck_high", 2);

    name = "osc_stops_mid_gate";
    osc_mode = 0;
    osc_period_ns = 5000.0;
    clocks(200);
    pulse_start(2'b01, t0);
    clocks(10000);                         // 1 ms into the 2.5 ms gate
    check(busy === 1'b1, name, "not busy 1 ms into the gate");
    osc_mode = 1;
    t1 = clk_count;
    wait_done(name, WATCHDOG + 100, t1);
    $display("%s: status = %b, n_per = %0d", name, status, n_per);
    check(status === 2'b01, name, $sformatf("status %b, expected no_osc", status));

    // --- OSC faster than the counter can follow: CLK / 2.5 ----------------------------------------
    name = "osc_clk_over_2u5";
    osc_mode = 0;
    osc_period_ns = 2.5 * TCLK;
    clocks(20);
    pulse_start(2'b00, t0);
    wait_done(name, GATE_25US + 2000, t1);
    $display("%s: status = %b, n_per = %0d, n_clk = %0d", name, status, n_per, n_clk);
    check(status === 2'b10, name, $sformatf("status %b, expected over_range", status));

    // --- EN dropped for 1 ms during a 2.5 ms gate --------------------------------------------------
    name = "en_dropped_1ms";
    osc_mode = 0;
    osc_period_ns = 5000.0;
    clocks(20);
    pulse_start(2'b01, t0);
    clocks(5000);                          // 0.5 ms into the gate
    en = 1'b0;
    t_en = clk_count;
    clocks(1);
    wait_done(name, 5, t1);
    check(t1 - t_en <= 3, name, $sformatf("ended %0d CLK after EN fell, not at once", t1 - t_en));
    check(status === 2'b01, name, $sformatf("status %b, expected no_osc", status));
    clocks(10000 - (t1 - t_en) - 1);
    en = 1'b1;
    t_en = clk_count;
    check(done === 1'b1 && status === 2'b01, name, "done or no_osc did not hold while EN was low");
    // EN back: the next conversion waits from the rise of EN, 50 us with gate code 00
    pulse_start(2'b00, t0);
    wait_done(name, SETTLE + GATE_25US + 300, t1);
    check_wait(name, t_en, t1, SETTLE_BENCH, GATE_25US);
    check(status === 2'b00, name, $sformatf("after EN back: status %b, expected ok", status));

    // EN dropped again for 1 ms during a 2.5 ms gate, then back: with gate code 01 the next
    // conversion waits 0.5 ms from the rise of EN
    name = "en_dropped_1ms_gate_2m5";
    pulse_start(2'b01, t0);
    clocks(5000);
    en = 1'b0;
    t_en = clk_count;
    clocks(1);
    wait_done(name, 5, t1);
    check(status === 2'b01, name, $sformatf("status %b, expected no_osc", status));
    clocks(10000 - (t1 - t_en) - 1);
    check(done === 1'b1 && status === 2'b01, name, "done or no_osc did not hold while EN was low");
    en = 1'b1;
    t_en = clk_count;
    pulse_start(2'b01, t0);
    wait_done(name, SETTLE + GATE_2M5 + 300, t1);
    check_wait(name, t_en, t1, SETTLE, GATE_2M5);
    check(status === 2'b00, name, $sformatf("after EN back: status %b, expected ok", status));

    // --- SEL requested while busy: held until done, then the wait restarts -------------------------
    name = "sel_change_while_busy";
    sel_moved = 0;
    pulse_start(2'b01, t0);
    clocks(3000);
    sel_req = 2'b11;
    clocks(100);
    check(sel === 2'b10, name, "sel followed sel_req while busy");
    wait_done(name, GATE_2M5 + 500, t1);
    check(status === 2'b00, name, $sformatf("status %b, expected ok", status));
    check(sel_moved == 0, name, $sformatf("sel moved %0d times while busy", sel_moved));
    clocks(2);
    t_sel = clk_count;
    check(sel === 2'b11, name, "sel did not take the request after done");
    pulse_start(2'b00, t0);
    wait_done(name, SETTLE + GATE_25US + 300, t1);
    check_wait(name, t_sel, t1, SETTLE_BENCH, GATE_25US);

    // --- MODE and REF, each a channel change ------------------------------------------------------
    // while idle: the held mode or ref follows at once, and the next conversion waits 50 us (gate
    // code 00) or 0.5 ms (01) from the change and drops its first period; the channel is long
    // settled before each change, so only the change itself can make the wait
    name = "mode_change_idle_gate_25us";
    change_and_convert(name, 4'b0111, 2, 2'b00, t_sel, t0, t1);     // MODE 1
    check_wait(name, t_sel, t1, SETTLE_BENCH, GATE_25US);
    name = "mode_change_idle_gate_2m5";
    change_and_convert(name, 4'b0011, 2, 2'b01, t_sel, t0, t1);     // MODE back to 0
    check_wait(name, t_sel, t1, SETTLE, GATE_2M5);
    name = "ref_change_idle_gate_25us";
    change_and_convert(name, 4'b1011, 2, 2'b00, t_sel, t0, t1);     // REF 1
    check_wait(name, t_sel, t1, SETTLE_BENCH, GATE_25US);
    name = "ref_change_idle_gate_2m5";
    change_and_convert(name, 4'b0011, 2, 2'b01, t_sel, t0, t1);     // REF back to 0
    check_wait(name, t_sel, t1, SETTLE, GATE_2M5);

    // requested while busy: held until done, then taken, and the next conversion waits again
    name = "mode_change_while_busy";
    sel_moved = 0;
    pulse_start(2'b01, t0);
    clocks(3000);
    mode_req = 1'b1;
    clocks(100);
    check(mode === 1'b0, name, "mode followed mode_req while busy");
    wait_done(name, GATE_2M5 + 500, t1);
    check(status === 2'b00, name, $sformatf("status %b, expected ok", status));
    check(sel_moved == 0, name, $sformatf("sel, mode or ref moved %0d times while busy", sel_moved));
    clocks(2);
    t_sel = clk_count;
    check(mode === 1'b1, name, "mode did not take the request after done");
    pulse_start(2'b00, t0);
    wait_done(name, SETTLE + GATE_25US + 300, t1);
    check_wait(name, t_sel, t1, SETTLE_BENCH, GATE_25US);
    check(status === 2'b00, name, $sformatf("after the change: status %b, expected ok", status));

    name = "ref_change_while_busy";
    sel_moved = 0;
    clocks(6000);                          // long settled: the gate begins at once
    pulse_start(2'b01, t0);
    clocks(3000);
    ref_req = 1'b1;
    clocks(100);
    check(ref_held === 1'b0, name, "ref followed ref_req while busy");
    wait_done(name, GATE_2M5 + 500, t1);
    check(status === 2'b00, name, $sformatf("status %b, expected ok", status));
    check(t1 - t0 <= GATE_2M5 + 3 * 50 + 10, name,
          $sformatf("done %0d CLK after start: the request while busy made a wait", t1 - t0));
    check(sel_moved == 0, name, $sformatf("sel, mode or ref moved %0d times while busy", sel_moved));
    clocks(2);
    t_sel = clk_count;
    check(ref_held === 1'b1 && mode === 1'b1, name, "ref did not take the request after done");
    pulse_start(2'b01, t0);
    wait_done(name, SETTLE + GATE_2M5 + 300, t1);
    check_wait(name, t_sel, t1, SETTLE, GATE_2M5);
    check(status === 2'b00, name, $sformatf("after the change: status %b, expected ok", status));

    // both back to 0 in one change while idle: one wait
    name = "mode_ref_back_together";
    change_and_convert(name, 4'b0011, 2, 2'b00, t_sel, t0, t1);
    check_wait(name, t_sel, t1, SETTLE_BENCH, GATE_25US);

    // --- start held high gives one conversion ------------------------------------------------------
    name = "start_level";
    @(negedge clk);
    gate = 2'b00;
    start = 1'b1;
    wait_done(name, GATE_25US + 300, t1);
    clocks(2000);
    check(done === 1'b1 && busy === 1'b0, name, "a held start began a second conversion");
    start = 1'b0;
    clocks(2);
    start = 1'b1;
    clocks(2);
    check(busy === 1'b1 && done === 1'b0, name, "start low then high did not begin a conversion");
    start = 1'b0;
    wait_done(name, GATE_25US + 300, t1);

    // --- counts saturate and set overflow ----------------------------------------------------------
    name = "overflow";
    osc_period_ns = 500.0;
    pulse_start(2'b00, t0);
    while (dut.state != dut.COUNT) @(negedge clk);
    clocks(20);
    dut.n_per = 20'hFFFFD;                 // three edges short of the top
    wait_done(name, GATE_25US + 300, t1);
    check(n_per === 20'hFFFFF, name, $sformatf("n_per %h, not held at its top", n_per));
    check(status === 2'b11, name, $sformatf("status %b, expected overflow", status));

    // --- reset during a conversion -----------------------------------------------------------------
    name = "reset_while_busy";
    pulse_start(2'b01, t0);
    clocks(1000);
    rst_n = 1'b0;
    #1;
    reset_x += unknown_bits();
    check(busy === 1'b0 && done === 1'b0 && n_per === 0 && n_clk === 0 && status === 2'b00,
          name, "outputs not at their reset values");
    clocks(2);
    rst_n = 1'b1;
    clocks(2);
    reset_x += unknown_bits();

    $display("reset_x = %0d", reset_x);
    check(reset_x == 0, "reset", $sformatf("%0d output bits X or Z after reset", reset_x));
    $display("failures = %0d", failures);
    $display("logic bench jujora_counter_tb: end");
    $finish;
  end

endmodule
