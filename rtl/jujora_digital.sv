// jujora_digital: the logic of the Jujora channel, in the 1.2 V domain: the APB3 registers
// (rtl/jujora_regs.sv, whose header holds the register map) above the reciprocal counter
// (rtl/jujora_counter.sv, whose header holds the conversion, gate codes, settling wait, watchdog
// and status codes).
//
// Ports
//   pclk presetn psel penable pwrite paddr pwdata prdata pready pslverr
//             the APB3 slave; pclk is the 10 MHz reference clock CLK, presetn the asynchronous
//             reset (active low) of the whole logic
//   irq       the done interrupt: high while INT_STATUS.DONE_IF and INT_ENABLE.DONE_IE are set
//   osc       OSC_D from the channel (lshift_dn's output), asynchronous to pclk
//   en        the channel's EN (through lshift_up), from CTRL.EN
//   sel       the channel's SEL[1:0] (through lshift_up), the counter's held select: it follows
//             CTRL.CHAN only while no conversion runs
//   mode      the channel's MODE (through lshift_up; 1 capacitive), the counter's held mode: it
//             follows CTRL.MODE only while no conversion runs
//   ref       the channel's REF (through lshift_up; 1 reads RREF), the counter's held reference
//             request: it follows CTRL.REF only while no conversion runs. `ref` is a keyword of
//             SystemVerilog, so the port is written as the escaped identifier \ref

`timescale 10ns/10ns

module jujora_digital (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        irq,
    input  logic        osc,
    output logic        en,
    output logic [1:0]  sel,
    output logic        mode,
    output logic        \ref
);

  logic        start;
  logic [1:0]  gate, sel_req, status;
  logic [19:0] n_per;
  logic [23:0] n_clk;
  logic        done, busy, mode_req, ref_req;

  jujora_regs regs (
      .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
      .irq, .en, .start, .gate, .sel_req, .mode_req, .ref_req, .sel, .mode, .\ref (\ref ), .n_per,
      .n_clk, .done, .busy, .status);

  jujora_counter counter (
      .clk(pclk), .rst_n(presetn), .start, .gate, .en, .sel_req, .mode_req, .ref_req, .osc, .sel,
      .mode, .\ref (\ref ), .n_per, .n_clk, .done, .busy, .status);

endmodule
