// jujora_counter: the reciprocal counter of the Jujora channel, in the 1.2 V logic domain.
//
// It times a whole number of OSC periods against the 10 MHz reference clock: n_clk / n_per is the
// mean period in CLK, and the relative resolution is one CLK in the conversion time at every
// sensor resistance ("Oscillator-Based CMOS Readout Interfaces for Gas Sensing Applications",
// section 3.1.4, the period-to-digital converter).
//
// Ports
//   clk       reference clock, 10 MHz (CLK period 100 ns); everything is on its rising edge
//   rst_n     asynchronous reset, active low; every output is defined while it is low
//   start     begins a conversion when sampled high while not busy. A level or a pulse: start must
//             be seen low between two conversions, so a level held high gives one conversion
//             (out of reset it counts as seen low)
//   gate      gate time and settling wait, held while busy: 00 = 25 us (250 CLK) after a 50 us
//             wait, a test code shorter than the settling after a change of channel, mode or
//             reference, never for readings; 01 = 2.5 ms, 10 = 25 ms, 11 = 250 ms, each after a
//             0.5 ms wait
//   en        channel enable, synchronous to clk; en low while busy ends the conversion at once
//             with status no_osc
//   sel_req   requested channel; taken into sel only while not busy
//   mode_req  requested mode, 0 resistive, 1 capacitive; taken into mode only while not busy
//   ref_req   requested reference reading (1: the on-chip RREF in place of the selected input);
//             taken into ref only while not busy
//   osc       OSC_D, the oscillator at the logic level, asynchronous to clk
//   sel       the held channel select that drives the mux
//   mode      the held mode (the channel's MODE)
//   ref       the held reference request (the channel's REF); `ref` is a keyword of
//             SystemVerilog, so the port is written as the escaped identifier \ref
//   n_per     whole OSC periods counted (saturates at 2^20 - 1)
//   n_clk     CLK periods from the first to the last counted rising edge (saturates at 2^24 - 1)
//   done      high from the end of a conversion until the next start
//   busy      high from start to the end of the conversion
//   status    valid with done: 2'b00 ok, 2'b01 no_osc, 2'b10 over_range, 2'b11 overflow
//             (priority when several apply: no_osc, then overflow, then over_range)
//
// Conversion
//   1. osc passes a two-flop synchroniser; a rising edge is the synchronised osc going 0 -> 1 (a
//      third flop holds the previous value). Every edge is seen the same 2..3 CLK late, so the
//      delay drops out of n_clk; each level must last >= 1.5 CLK to be caught (design review R9).
//   2. Any change of sel, mode or ref (a channel change: the three are taken together, only
//      while not busy) and any rise of en (re)start a settling wait, during which the mux, the
//      V2I, the mirror and the core settle after a channel change (design review R5; a change of
//      mode or ref switches the core's mode or the mux's RREF); while en is low the wait is held
//      at its start. Its length comes from the gate code held at start, the way the
//      25 us gate stands beside the long gates (design review R14): 500 CLK (50 us) with gate
//      code 00, a test code; 5000 CLK (0.5 ms) with the others. It counts from the last channel
//      change or rise of en, so a start after that long begins at once; otherwise the conversion
//      waits until it has run out.
//   3. The first period is dropped: the first rising edge after the wait only arms, and counting
//      starts at the next one, the end of a whole period begun after the wait.
//   4. From that edge n_clk counts CLK and n_per counts rising edges; the conversion ends at the
//      first rising edge at or after the gate time, so n_per whole periods took n_clk CLK.
//   5. Bad inputs end in a defined result, never a hang (design review R6): no rising edge for
//      20000 CLK (2 ms) while busy ends the conversion with no_osc; en low while busy ends it at
//      once with no_osc; a counted period under 4 CLK sets over_range (the count goes on to the end
//      of the gate); a count that reaches its largest value stays there and sets overflow.
//
// Sizes: n_per <= 5.6e5 < 2^20 and n_clk <= 2.51e6 < 2^24 at the 250 ms gate and 2.2 MHz.
//
// Time unit and precision 10 ns: the logic has no delays of its own, and every input is sampled
// on a 100 ns CLK. In ngspice (d_cosim) the analog solver may step back by a few ns after the
// logic has advanced; within one precision tick that is no reversal of the logic's time.

`timescale 10ns/10ns

module jujora_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  gate,
    input  logic        en,
    input  logic [1:0]  sel_req,
    input  logic        mode_req,
    input  logic        ref_req,
    input  logic        osc,
    output logic [1:0]  sel,
    output logic        mode,
    output logic        \ref ,
    output logic [19:0] n_per,
    output logic [23:0] n_clk,
    output logic        done,
    output logic        busy,
    output logic [1:0]  status
);

  localparam logic [12:0] SETTLE_CLK = 13'd5000;      // 0.5 ms settling wait (gates 01, 10, 11)
  localparam logic [12:0] SETTLE_BENCH_CLK = 13'd500;  // 50 us settling wait (gate 00)
  localparam logic [14:0] WATCHDOG_CLK = 15'd20000; // 2 ms without a rising edge
  localparam logic [2:0]  MIN_PERIOD_CLK = 3'd4;    // shorter counted periods are over_range
  localparam logic [19:0] N_PER_MAX = '1;
  localparam logic [23:0] N_CLK_MAX = '1;

  localparam logic [1:0] ST_OK = 2'b00, ST_NO_OSC = 2'b01, ST_OVER_RANGE = 2'b10,
                         ST_OVERFLOW = 2'b11;

  typedef enum logic [2:0] {IDLE, WAIT, ARM, FIRST, COUNT} state_t;
  state_t state;

  // --- synchroniser and edge detector -------------------------------------------------------
  logic osc_meta, osc_sync, osc_prev;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {osc_meta, osc_sync, osc_prev} <= 3'b000;
    else        {osc_meta, osc_sync, osc_prev} <= {osc, osc_meta, osc_sync};
  wire rise = osc_sync & ~osc_prev;

  // --- gate time in CLK, from the code held at start -----------------------------------------
  logic [1:0] gate_q;
  logic [23:0] gate_clk;
  always_comb
    case (gate_q)
      2'b00:   gate_clk = 24'd250;
      2'b01:   gate_clk = 24'd25_000;
      2'b10:   gate_clk = 24'd250_000;
      default: gate_clk = 24'd2_500_000;
    endcase

  // settling wait in CLK, from the same code
  wire [12:0] settle_clk = (gate_q == 2'b00) ? SETTLE_BENCH_CLK : SETTLE_CLK;

  // --- control --------------------------------------------------------------------------------
  logic        en_prev;       // en one CLK ago, for its rise
  logic        start_armed;   // start has been seen low since the last conversion began
  logic [12:0] settled;       // CLK since the last channel change or rise of en, saturating
  logic [14:0] watchdog;      // CLK since the last rising edge (or the start)
  logic [23:0] t_clk;         // CLK since the first counted edge, saturating
  logic [2:0]  period;        // CLK since the last counted edge, saturating at 4
  logic        over_range, overflow;

  wire begin_conv = !busy && start && start_armed;
  // a channel change: the select, the mode or the reference request differs from the held one
  wire chan_change = !busy && (sel_req != sel || mode_req != mode || ref_req != \ref );

  // a conversion ends on this CLK: (code, whether it ends)
  logic       finish;
  logic [1:0] finish_status;
  always_comb begin
    finish = 1'b0;
    finish_status = ST_OK;
    if (busy) begin
      if (!en || watchdog >= WATCHDOG_CLK - 1'b1 && !rise) begin
        finish = 1'b1;
        finish_status = ST_NO_OSC;
      end else if (state == COUNT && rise && t_clk >= gate_clk) begin
        finish = 1'b1;
        // this edge's own period and count are checked as well
        if (overflow || n_per == N_PER_MAX || t_clk == N_CLK_MAX) finish_status = ST_OVERFLOW;
        else if (over_range || period < MIN_PERIOD_CLK)           finish_status = ST_OVER_RANGE;
        else                                                      finish_status = ST_OK;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      sel         <= 2'b00;
      mode        <= 1'b0;
      \ref        <= 1'b0;
      n_per       <= '0;
      n_clk       <= '0;
      done        <= 1'b0;
      busy        <= 1'b0;
      status      <= ST_OK;
      gate_q      <= 2'b00;
      en_prev     <= 1'b0;
      start_armed <= 1'b1;
      settled     <= '0;
      watchdog    <= '0;
      t_clk       <= '0;
      period      <= '0;
      over_range  <= 1'b0;
      overflow    <= 1'b0;
    end else begin
      en_prev <= en;
      if (!start) start_armed <= 1'b1;

      // held channel select, mode and reference request, and the settling wait
      if (chan_change) begin
        sel   <= sel_req;
        mode  <= mode_req;
        \ref  <= ref_req;
      end
      if (!en || chan_change || (en && !en_prev)) settled <= '0;
      else if (settled < SETTLE_CLK)             settled <= settled + 1'b1;

      // watchdog: CLK since the last rising edge while busy
      if (!busy || rise) watchdog <= '0;
      else if (watchdog < WATCHDOG_CLK) watchdog <= watchdog + 1'b1;

      if (begin_conv) begin
        busy        <= 1'b1;
        done        <= 1'b0;
        status      <= ST_OK;
        n_per       <= '0;
        n_clk       <= '0;
        gate_q      <= gate;
        start_armed <= 1'b0;
        over_range  <= 1'b0;
        overflow    <= 1'b0;
        state       <= WAIT;
      end else if (finish) begin
        busy   <= 1'b0;
        done   <= 1'b1;
        status <= finish_status;
        state  <= IDLE;
        if (finish_status != ST_NO_OSC) begin
          // the closing edge is the last counted one
          n_per <= (n_per == N_PER_MAX) ? N_PER_MAX : n_per + 1'b1;
          n_clk <= t_clk;
        end
      end else begin
        case (state)
          WAIT:  if (settled >= settle_clk) state <= ARM;
          ARM:   if (rise) state <= FIRST;               // arms: the dropped period begins
          FIRST: if (rise) begin                         // first counted edge
                   state  <= COUNT;
                   t_clk  <= 24'd1;
                   period <= 3'd1;
                 end
          COUNT: begin
                   if (t_clk != N_CLK_MAX) t_clk <= t_clk + 1'b1;
                   else overflow <= 1'b1;
                   if (rise) begin
                     if (period < MIN_PERIOD_CLK) over_range <= 1'b1;
                     if (n_per == N_PER_MAX) overflow <= 1'b1;
                     else n_per <= n_per + 1'b1;
                     n_clk  <= t_clk;
                     period <= 3'd1;
                   end else if (period < MIN_PERIOD_CLK) begin
                     period <= period + 1'b1;
                   end
                 end
          default: ;
        endcase
      end
    end

endmodule
