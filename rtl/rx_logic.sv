// Receiver logic: 8:32 deserialiser, PRBS7 checker, calibration sequencer and APB registers.
// clk300 comes from the lane's demux and clk_word is made from it here; pclk is the SoC's
// free-running APB clock. Every output holds a defined value while presetn is low, before any
// clock has run.
module rx_logic
  import rx_pkg::*;
(
  input  logic        clk300,
  input  logic [7:0]  q,
  input  logic [1:0]  qe,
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
  output logic [2:0]  boost,
  output logic        cal_short,
  output logic        frc_en,
  output logic        frc_sel,
  output logic [6:0]  cp0,
  output logic [6:0]  cp1,
  output logic [6:0]  cp2,
  output logic [6:0]  cp3,
  output logic [6:0]  cm0,
  output logic [6:0]  cm1,
  output logic [6:0]  cm2,
  output logic [6:0]  cm3,
  output logic [6:0]  ce,
  output logic        irq
);

  logic            rst300_n;
  logic            prst_n;
  logic            wrst_n;
  logic            soft_reset;
  logic            clk_word;
  logic [31:0]     word;
  logic [7:0]      err;

  logic            start;
  params_t         params;
  logic            line_idle;
  logic            abort_no_clock;
  logic            abort_timeout;
  status_t         status;
  logic            done_entry;
  logic            prbs_lock;
  logic [23:0]     prbs_errors;

  logic            seq_cal_short;
  logic            seq_frc_en;
  logic            seq_frc_sel;
  logic [3:0][6:0] seq_cp;
  logic [3:0][6:0] seq_cm;
  logic [6:0]      seq_ce;

  logic            override;
  logic            override_cal_short;
  logic            override_frc_en;
  logic            override_frc_sel;
  logic [3:0][6:0] override_cp;
  logic [3:0][6:0] override_cm;
  logic [6:0]      override_ce;

  // Resets, one a domain
  rx_reset_sync u_rst300 (.clk(clk300),   .arst_n(presetn),                 .rst_n(rst300_n));
  rx_reset_sync u_prst   (.clk(pclk),     .arst_n(presetn),                 .rst_n(prst_n));
  rx_reset_sync u_wrst   (.clk(clk_word), .arst_n(rst300_n && !soft_reset), .rst_n(wrst_n));

  rx_deser u_deser (
    .clk300  (clk300),
    .rst_n   (rst300_n),
    .q       (q),
    .qe      (qe),
    .clk_word(clk_word),
    .word    (word),
    .err     (err)
  );

  rx_prbs7 u_prbs (
    .clk   (clk_word),
    .rst_n (wrst_n),
    .word  (word),
    .clear (start || done_entry),
    .lock  (prbs_lock),
    .errors(prbs_errors)
  );

  rx_seq u_seq (
    .clk           (clk_word),
    .rst_n         (wrst_n),
    .word          (word),
    .err           (err),
    .start         (start),
    .params_in     (params),
    .line_idle     (line_idle),
    .abort_no_clock(abort_no_clock),
    .abort_timeout (abort_timeout),
    .cal_short     (seq_cal_short),
    .frc_en        (seq_frc_en),
    .frc_sel       (seq_frc_sel),
    .cp            (seq_cp),
    .cm            (seq_cm),
    .ce            (seq_ce),
    .state         (status.state),
    .cause         (status.cause),
    .slicer        (status.slicer),
    .trim_done     (status.trim_done),
    .trim          (status.trim),
    .h1_code       (status.h1_code),
    .h1_estimate   (status.h1_estimate),
    .level11       (status.level11),
    .level01       (status.level01),
    .done_entry    (done_entry)
  );

  assign status.cp          = seq_cp;
  assign status.cm          = seq_cm;
  assign status.ce          = seq_ce;
  assign status.prbs_lock   = prbs_lock;
  assign status.prbs_errors = prbs_errors;

  rx_regs u_regs (
    .pclk              (pclk),
    .prst_n            (prst_n),
    .psel              (psel),
    .penable           (penable),
    .pwrite            (pwrite),
    .paddr             (paddr),
    .pwdata            (pwdata),
    .prdata            (prdata),
    .pready            (pready),
    .pslverr           (pslverr),
    .irq               (irq),
    .soft_reset        (soft_reset),
    .boost             (boost),
    .override          (override),
    .override_cal_short(override_cal_short),
    .override_frc_en   (override_frc_en),
    .override_frc_sel  (override_frc_sel),
    .override_cp       (override_cp),
    .override_cm       (override_cm),
    .override_ce       (override_ce),
    .clk_word          (clk_word),
    .wrst_n            (wrst_n),
    .start             (start),
    .params            (params),
    .line_idle         (line_idle),
    .abort_no_clock    (abort_no_clock),
    .abort_timeout     (abort_timeout),
    .status            (status)
  );

  // Analog controls, from the sequencer or the override registers
  assign cal_short = override ? override_cal_short : seq_cal_short;
  assign frc_en    = override ? override_frc_en    : seq_frc_en;
  assign frc_sel   = override ? override_frc_sel   : seq_frc_sel;
  assign cp0       = override ? override_cp[0]     : seq_cp[0];
  assign cp1       = override ? override_cp[1]     : seq_cp[1];
  assign cp2       = override ? override_cp[2]     : seq_cp[2];
  assign cp3       = override ? override_cp[3]     : seq_cp[3];
  assign cm0       = override ? override_cm[0]     : seq_cm[0];
  assign cm1       = override ? override_cm[1]     : seq_cm[1];
  assign cm2       = override ? override_cm[2]     : seq_cm[2];
  assign cm3       = override ? override_cm[3]     : seq_cm[3];
  assign ce        = override ? override_ce        : seq_ce;

endmodule
