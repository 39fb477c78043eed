// Logic bench top: rx_logic and a word buffer standing for the lane's demux output register.
// The plant writes one word and its error bits per feed_tick; the buffer launches them eight bits
// at a time on the falling edge of clk300, as the demux does.
`timescale 1ps / 1ps
module tb_logic;

  logic        clk300 = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [2:0]  boost;
  logic        cal_short;
  logic        frc_en;
  logic        frc_sel;
  logic [6:0]  cp0, cp1, cp2, cp3, cm0, cm1, cm2, cm3, ce;
  logic        irq;

  logic [31:0] feed_q = '0;
  logic [7:0]  feed_e = '0;
  logic        feed_tick = 1'b0;
  logic [1:0]  feed_phase = '0;
  logic [31:0] shift_q = '0;
  logic [7:0]  shift_e = '0;
  logic [7:0]  q = '0;
  logic [1:0]  qe = '0;

  always @(negedge clk300) begin
    feed_phase <= feed_phase + 2'd1;
    feed_tick  <= feed_phase == 2'd0;
    if (feed_phase == 2'd0) begin
      q       <= feed_q[7:0];
      qe      <= feed_e[1:0];
      shift_q <= feed_q >> 8;
      shift_e <= feed_e >> 2;
    end else begin
      q       <= shift_q[7:0];
      qe      <= shift_e[1:0];
      shift_q <= shift_q >> 8;
      shift_e <= shift_e >> 2;
    end
  end

  rx_logic u_logic (
    .clk300(clk300), .q(q), .qe(qe),
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .boost(boost), .cal_short(cal_short), .frc_en(frc_en), .frc_sel(frc_sel),
    .cp0(cp0), .cp1(cp1), .cp2(cp2), .cp3(cp3), .cm0(cm0), .cm1(cm1), .cm2(cm2), .cm3(cm3),
    .ce(ce), .irq(irq)
  );

endmodule
