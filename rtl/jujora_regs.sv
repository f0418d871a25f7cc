// jujora_regs: the APB3 registers of the Jujora channel, in the 1.2 V logic domain.
//
// A microcontroller enables the channel, picks its input and gate code, starts a conversion and
// reads the result and its status through these registers; a done interrupt tells it that a
// result is there. The registers sit above the reciprocal counter (rtl/jujora_counter.sv), whose
// control inputs they drive and whose outputs they read; rtl/jujora_digital.sv joins the two.
//
// Bus: APB3 slave, PCLK is the counter's 10 MHz CLK, PRESETn its reset. No wait states (PREADY is
// always high); a transfer is a setup CLK (PSEL) and an access CLK (PSEL and PENABLE), and a write
// takes effect at the end of its access CLK. PRDATA is valid in the access CLK of a read and 0
// otherwise. PSLVERR rises in the access CLK of a transfer to an address that is not in the map
// (a read then returns 0), of one whose PADDR[1:0] is not 0, and of a write to a read-only
// register; such a write changes nothing.
//
// Register map (byte addresses, 32-bit registers; bits not listed read 0 and ignore writes)
//
//   0x00 CTRL        read/write, reset 0x0000_0000
//        [0]    EN       channel enable: the channel's EN, and the counter's; EN low while busy
//                        ends the conversion at once with status no_osc
//        [1]    START    write 1 to begin a conversion; reads 0. A START written while busy is
//                        ignored, not queued; a conversion started with EN low ends at once
//                        with no_osc
//        [5:4]  CHAN     requested channel, IN0..IN3; the counter takes it into SEL while not busy
//        [9:8]  GATE     gate code for the next START: 00 = 25 us after a 50 us settling wait,
//                        a test code shorter than the settling after a change of channel, mode
//                        or reference, never for readings; 01 = 2.5 ms, 10 = 25 ms, 11 = 250 ms,
//                        each after 0.5 ms
//        [12]   MODE     requested mode, 0 resistive, 1 capacitive (the capacitive sensor on CS)
//        [13]   REF      1: read the on-chip reference resistor RREF in place of the selected
//                        input. The counter takes CHAN, MODE and REF together while not busy;
//                        a change of any of them is a channel change (a new settling wait)
//   0x04 STATUS      read-only, reset 0x0000_0000
//        [0]    BUSY     a conversion is running
//        [1]    DONE     a conversion has ended (until the next START)
//        [3:2]  CODE     with DONE: 00 ok, 01 no_osc, 10 over_range, 11 overflow
//        [5:4]  SEL      the held channel select that drives the mux
//        [6]    MODE     the held mode that drives the channel's MODE
//        [7]    REF      the held reference request that drives the channel's REF
//   0x08 N_PER       read-only, reset 0: [19:0] whole OSC periods counted
//   0x0C N_CLK       read-only, reset 0: [23:0] CLK periods over those n_per periods
//                    (both valid with DONE and held until the next START, so two reads of a
//                    finished conversion belong together; R = n_clk x 100 ns / (n_per x alpha))
//   0x10 INT_STATUS  read/write-1-to-clear, reset 0
//        [0]    DONE_IF  set at the end of every conversion; writing 1 clears it, writing 0 does
//                        nothing; a conversion that ends on the CLK of the clear sets it again
//   0x14 INT_ENABLE  read/write, reset 0
//        [0]    DONE_IE  the interrupt pin irq = DONE_IF and DONE_IE
//
// Every output is a flop or a gate of flops and of the bus inputs, defined while PRESETn is low
// (with PSEL low, as APB's idle state has it). Synthesisable SystemVerilog.

`timescale 10ns/10ns

module jujora_regs (
    // APB3 slave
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
    // to the counter
    output logic        en,
    output logic        start,
    output logic [1:0]  gate,
    output logic [1:0]  sel_req,
    output logic        mode_req,
    output logic        ref_req,
    // from the counter (`ref` is a keyword of SystemVerilog: the escaped identifier \ref)
    input  logic [1:0]  sel,
    input  logic        mode,
    input  logic        \ref ,
    input  logic [19:0] n_per,
    input  logic [23:0] n_clk,
    input  logic        done,
    input  logic        busy,
    input  logic [1:0]  status
);

  localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h04, A_N_PER = 8'h08, A_N_CLK = 8'h0C,
                         A_INT_STATUS = 8'h10, A_INT_ENABLE = 8'h14;

  logic done_if, done_ie, done_prev;

  wire access = psel && penable;
  wire wr = access && pwrite;

  // which register the address names, and whether it takes writes
  logic known, writable;
  always_comb begin
    known = 1'b1;
    writable = 1'b0;
    case (paddr)
      A_CTRL, A_INT_STATUS, A_INT_ENABLE: writable = 1'b1;
      A_STATUS, A_N_PER, A_N_CLK:         ;
      default:                            known = 1'b0;
    endcase
  end

  wire wr_ok = wr && writable;

  // --- control and interrupt registers ----------------------------------------------------
  wire done_rise = done && !done_prev;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      en        <= 1'b0;
      start     <= 1'b0;
      gate      <= 2'b00;
      sel_req   <= 2'b00;
      mode_req  <= 1'b0;
      ref_req   <= 1'b0;
      done_if   <= 1'b0;
      done_ie   <= 1'b0;
      done_prev <= 1'b0;
    end else begin
      done_prev <= done;
      // START is a one-CLK pulse to the counter, which begins only when it is not busy
      start <= wr_ok && paddr == A_CTRL && pwdata[1];
      if (wr_ok && paddr == A_CTRL) begin
        en       <= pwdata[0];
        sel_req  <= pwdata[5:4];
        gate     <= pwdata[9:8];
        mode_req <= pwdata[12];
        ref_req  <= pwdata[13];
      end
      if (wr_ok && paddr == A_INT_ENABLE) done_ie <= pwdata[0];
      // the end of a conversion wins over a clear on the same CLK
      if (done_rise) done_if <= 1'b1;
      else if (wr_ok && paddr == A_INT_STATUS && pwdata[0]) done_if <= 1'b0;
    end

  assign irq = done_if && done_ie;
  assign pready = 1'b1;

  // --- read data and errors -----------------------------------------------------------------
  always_comb begin
    prdata = '0;
    if (access && !pwrite)
      case (paddr)
        A_CTRL:       prdata = {18'd0, ref_req, mode_req, 2'b00, gate, 2'b00, sel_req, 2'b00,
                                1'b0, en};
        A_STATUS:     prdata = {24'd0, \ref , mode, sel, status, done, busy};
        A_N_PER:      prdata = {12'd0, n_per};
        A_N_CLK:      prdata = {8'd0, n_clk};
        A_INT_STATUS: prdata = {31'd0, done_if};
        A_INT_ENABLE: prdata = {31'd0, done_ie};
        default:      prdata = '0;
      endcase
  end

  assign pslverr = access && (!known || (pwrite && !writable));

endmodule
