// A small register file in the form of rx_regs, for tests/test_datasheet.py
module small_regs
  import small_pkg::*;
(
  input  logic        pclk,
  input  logic        prst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic [2:0]  boost,
  output params_t     params
);

  localparam logic [7:0] A_CTRL   = 8'h00;
  localparam logic [7:0] A_BOOST  = 8'h04;
  localparam logic [7:0] A_TRIM   = 8'h08;
  localparam logic [7:0] A_STATUS = 8'h10;

  logic    run;
  logic    start_pending;
  status_t shown;
  state_t  state_shown;
  logic    write;
  logic    read;
  logic    locked;
  logic    start_write;

  assign write       = psel && penable && pwrite;
  assign read        = psel && !pwrite;
  assign locked      = paddr >= A_TRIM && paddr <= A_TRIM && start_pending;
  assign start_write = write && paddr == A_CTRL && pwdata[0];
  assign pslverr     = psel && penable && (pwrite && (paddr >= A_STATUS || locked));

  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      run              <= 1'b1;
      boost            <= '0;
      params.count     <= 4'd5;
      params.limit     <= 6'h3f;
    end else if (write && !locked)
      case (paddr)
        A_CTRL:
          run <= pwdata[1];
        A_BOOST:
          boost <= pwdata[2:0];
        A_TRIM: begin
          params.count <= pwdata[3:0];
          params.limit <= pwdata[21:16];
        end
        default: ;
      endcase

  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      shown <= '0;
    end else begin
      shown <= shown;
    end

  always_comb begin
    prdata = '0;
    if (read)
      case (paddr)
        A_CTRL:   prdata = {30'd0, run, 1'b0};
        A_BOOST:  prdata = {29'd0, boost};
        A_TRIM:   prdata = {10'd0, params.limit, 12'd0, params.count};
        A_STATUS: prdata = {{4{shown.level[15]}}, shown.level, 3'd0, start_pending, shown.trim[2],
                            state_shown};
        default:  prdata = '0;
      endcase
  end

endmodule
