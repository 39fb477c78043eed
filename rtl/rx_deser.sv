// 8:32 deserialiser and word clock. Four 300 MHz captures of q and qe make one word, bit 0 the
// first bit received. The word is loaded into its output register two clk300 cycles before the
// rising edge of clk_word, so the clk_word domain sees it with two cycles of setup and of hold.
module rx_deser (
  input  logic        clk300,
  input  logic        rst_n,
  input  logic [7:0]  q,
  input  logic [1:0]  qe,
  output logic        clk_word,
  output logic [31:0] word,
  output logic [7:0]  err
);

  logic [1:0]  divider;
  logic [31:0] data_shift;
  logic [7:0]  err_shift;

  always_ff @(posedge clk300 or negedge rst_n)
    if (!rst_n) divider <= '0;
    else        divider <= divider + 2'd1;

  // clk_word leaves the divider through this one AND gate, where the flow defines the generated
  // clock. The enable rises at the first edge after reset, while divider[1] is low, so the word
  // clock starts without a runt pulse.
  logic running;

  always_ff @(posedge clk300 or negedge rst_n)
    if (!rst_n) running <= 1'b0;
    else        running <= 1'b1;

  assign clk_word = divider[1] & running;

  // Capture
  always_ff @(posedge clk300 or negedge rst_n)
    if (!rst_n) begin
      data_shift <= '0;
      err_shift  <= '0;
    end else begin
      data_shift <= {q, data_shift[31:8]};
      err_shift  <= {qe, err_shift[7:2]};
    end

  // Word load, at divider 3 -> 0
  always_ff @(posedge clk300 or negedge rst_n)
    if (!rst_n) begin
      word <= '0;
      err  <= '0;
    end else if (divider == 2'd3) begin
      word <= {q, data_shift[31:8]};
      err  <= {qe, err_shift[7:2]};
    end

endmodule
