// jujora_top_host: the whole-channel bench's microcontroller (benches/top.sp, through
// benches/digital.inc and d_cosim), around the channel's logic (rtl/jujora_digital.sv). Bench code,
// not product logic.
//
// An APB3 master with fixed write times, counted in CLK from the end of reset (CLK 10 MHz), that
// runs one conversion, in the mode, reference request, channel and gate code that the deck sets on
// the inputs cfg_mode, cfg_ref, cfg_chan and cfg_gate (straps, held for the whole run; with them
// all low but cfg_chan = 01, the conversion of the whole-channel bench):
//   CLK 20 (2 us)   INT_ENABLE = 1          the done interrupt on
//   CLK 30 (3 us)   CTRL = EN, CHAN cfg_chan, GATE cfg_gate, MODE cfg_mode, REF cfg_ref
//                                           the channel enabled, its input and mode selected
//   CLK 40 (4 us)   the same with START     a conversion: with gate code 00, 25 us after the
//                                           counter's 50 us settling wait from EN's rise and the
//                                           channel change (0.5 ms and 2.5 ms with code 01)
// From then it reads STATUS every 10 CLK (1 us) and shows its BUSY bit on `busy`. Once the done
// interrupt is high it reads STATUS, N_PER and N_CLK over APB, shows them on status, n_per and
// n_clk, raises `done` a CLK later, and clears the interrupt. So the counts the deck reads are the
// ones a microcontroller reads through the registers. Every output is 0 until it is set.
//
// Ports follow benches/digital.inc's d_cosim port lists: inputs clk, rst_n (power-on reset),
// osc (OSC_D), then the straps cfg_mode, cfg_ref, cfg_chan[1:0], cfg_gate[1:0]; outputs en,
// sel[1:0], mode and ref (jujora_digital's, to the channel; `ref` is a keyword of SystemVerilog,
// written as the escaped identifier \ref), then what the host has read: n_per[19:0], n_clk[23:0],
// done, busy, status[1:0].

`timescale 10ns/10ns

module jujora_top_host (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osc,
    input  logic        cfg_mode,
    input  logic        cfg_ref,
    input  logic [1:0]  cfg_chan,
    input  logic [1:0]  cfg_gate,
    output logic        en,
    output logic [1:0]  sel,
    output logic        mode,
    output logic        \ref ,
    output logic [19:0] n_per,
    output logic [23:0] n_clk,
    output logic        done,
    output logic        busy,
    output logic [1:0]  status
);

  localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h04, A_N_PER = 8'h08, A_N_CLK = 8'h0C,
                         A_INT_STATUS = 8'h10, A_INT_ENABLE = 8'h14;
  // CTRL: EN bit 0, START bit 1, CHAN bits 5:4, GATE bits 9:8, MODE bit 12, REF bit 13
  wire [31:0] ctrl_en = {18'd0, cfg_ref, cfg_mode, 2'b00, cfg_gate, 2'b00, cfg_chan, 2'b00, 1'b0,
                         1'b1};
  wire [31:0] ctrl_start = ctrl_en | 32'h2;

  logic psel, penable, pwrite, pready, pslverr, irq;
  logic [7:0] paddr;
  logic [31:0] pwdata, prdata;

  jujora_digital dut (.pclk(clk), .presetn(rst_n), .psel, .penable, .pwrite, .paddr, .pwdata,
                      .prdata, .pready, .pslverr, .irq, .osc, .en, .sel, .mode,
                      .\ref (\ref ));

  // one APB transfer at a time: a setup CLK, then an access CLK
  logic [15:0] t;          // CLK since reset, up to the last fixed write
  logic        active;     // a transfer is in its setup or access CLK
  logic [2:0]  reads;      // reads of the result done: STATUS, N_PER, N_CLK
  logic        cleared;    // the interrupt has been cleared
  logic [3:0]  poll;       // CLK to the next STATUS read

  task automatic begin_transfer(input logic w, input logic [7:0] a, input logic [31:0] d);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= w;
    paddr <= a;
    pwdata <= d;
    active <= 1'b1;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {psel, penable, pwrite, active, cleared, done, busy} <= '0;
      paddr <= '0;
      pwdata <= '0;
      t <= '0;
      reads <= '0;
      poll <= '0;
      n_per <= '0;
      n_clk <= '0;
      status <= '0;
    end else begin
      if (t != 16'hFFFF) t <= t + 1'b1;
      if (active && !penable) penable <= 1'b1;                     // setup -> access
      else if (active) begin                                       // access ends here
        {psel, penable, active} <= '0;
        if (!pwrite)
          case (paddr)
            A_STATUS: if (reads == 0 && irq) begin
                        status <= prdata[3:2];
                        busy <= prdata[0];
                        reads <= 3'd1;
                      end else busy <= prdata[0];
            A_N_PER:  begin n_per <= prdata[19:0]; reads <= 3'd2; end
            A_N_CLK:  begin n_clk <= prdata[23:0]; reads <= 3'd3; end
            default: ;
          endcase
      end else if (t == 16'd20) begin_transfer(1'b1, A_INT_ENABLE, 32'h1);
      else if (t == 16'd30) begin_transfer(1'b1, A_CTRL, ctrl_en);
      else if (t == 16'd40) begin_transfer(1'b1, A_CTRL, ctrl_start);
      else if (t > 16'd40) begin
        if (reads == 3'd1) begin_transfer(1'b0, A_N_PER, 32'h0);
        else if (reads == 3'd2) begin_transfer(1'b0, A_N_CLK, 32'h0);
        else if (reads == 3'd3) begin
          done <= 1'b1;                                            // the counts are out
          reads <= 3'd4;
        end else if (reads == 3'd4 && !cleared) begin
          begin_transfer(1'b1, A_INT_STATUS, 32'h1);
          cleared <= 1'b1;
        end else if (reads == 3'd0 && (irq || poll == 0)) begin
          begin_transfer(1'b0, A_STATUS, 32'h0);
          poll <= 4'd9;
        end else if (poll != 0) poll <= poll - 1'b1;
      end
    end

endmodule
