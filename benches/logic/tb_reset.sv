// Reset test: every output bit of rx_logic must be 0 or 1 while presetn is low before any clock
// has run, with the clocks running in reset, and after reset with the clocks running.
`timescale 1ps / 1ps
module tb_reset;

  logic        clk300 = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn;
  logic [7:0]  q = '0;
  logic [1:0]  qe = '0;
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

  rx_logic u_logic (
    .clk300(clk300), .q(q), .qe(qe),
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .boost(boost), .cal_short(cal_short), .frc_en(frc_en), .frc_sel(frc_sel),
    .cp0(cp0), .cp1(cp1), .cp2(cp2), .cp3(cp3), .cm0(cm0), .cm1(cm1), .cm2(cm2), .cm3(cm3),
    .ce(ce), .irq(irq)
  );

  logic [107:0] outputs;
  assign outputs = {prdata, pready, pslverr, boost, cal_short, frc_en, frc_sel,
                    cp0, cp1, cp2, cp3, cm0, cm1, cm2, cm3, ce, irq};

  function automatic int unknown_bits(input logic [107:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 108; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  int before_clocks;
  int clocks_in_reset;
  int after_reset;

  // presetn falls from unknown at power-up, as the async reset flops see it
  initial begin
    #1 presetn = 1'b0;
    #1000;
    before_clocks = unknown_bits(outputs);

    fork
      repeat (40) #1667 clk300 = ~clk300;
      repeat (20) #6857 pclk = ~pclk;
    join
    clocks_in_reset = unknown_bits(outputs);

    presetn = 1'b1;
    fork
      repeat (400) #1667 clk300 = ~clk300;
      repeat (100) #6857 pclk = ~pclk;
    join
    after_reset = unknown_bits(outputs);

    $display("unknown_before_clocks = %0d", before_clocks);
    $display("unknown_clocks_in_reset = %0d", clocks_in_reset);
    $display("unknown_after_reset = %0d", after_reset);
    $display("reset_unknown_outputs = %0d", before_clocks + clocks_in_reset + after_reset);
    $finish;
  end

endmodule
