// APB3 registers in pclk and the crossings to clk_word. Start carries the parameter registers
// across by a toggle req/ack handshake, and they refuse writes until it is acknowledged. Status comes
// back by repeated snapshots into a pclk copy. A watchdog on the busy states and a detector of the
// clk_word heartbeat raise FAIL in pclk, so a stopped word clock is still reported; the failure is
// also sent to the sequencer, which reports the same cause once its clock runs again.
module rx_regs
  import rx_pkg::*;
(
  input  logic            pclk,
  input  logic            prst_n,
  input  logic            psel,
  input  logic            penable,
  input  logic            pwrite,
  input  logic [7:0]      paddr,
  input  logic [31:0]     pwdata,
  output logic [31:0]     prdata,
  output logic            pready,
  output logic            pslverr,
  output logic            irq,

  // pclk controls
  output logic            soft_reset,
  output logic [2:0]      boost,
  output logic            override,
  output logic            override_cal_short,
  output logic            override_frc_en,
  output logic            override_frc_sel,
  output logic [3:0][6:0] override_cp,
  output logic [3:0][6:0] override_cm,
  output logic [6:0]      override_ce,

  // clk_word side
  input  logic            clk_word,
  input  logic            wrst_n,
  output logic            start,
  output params_t         params,
  output logic            line_idle,
  output logic            abort_no_clock,
  output logic            abort_timeout,
  input  status_t         status
);

  localparam logic [7:0] A_CTRL         = 8'h00;
  localparam logic [7:0] A_BOOST        = 8'h04;
  localparam logic [7:0] A_OVERRIDE     = 8'h08;
  localparam logic [7:0] A_OVERRIDE_CP  = 8'h0c;
  localparam logic [7:0] A_OVERRIDE_CM  = 8'h10;
  localparam logic [7:0] A_TRIM         = 8'h14;
  localparam logic [7:0] A_SCURVE       = 8'h18;
  localparam logic [7:0] A_STEPS        = 8'h1c;
  localparam logic [7:0] A_ADAPT_WORDS  = 8'h20;
  localparam logic [7:0] A_TRACK        = 8'h24;
  localparam logic [7:0] A_LEVEL        = 8'h28;
  localparam logic [7:0] A_WAIT         = 8'h2c;
  localparam logic [7:0] A_SETTLE       = 8'h30;
  localparam logic [7:0] A_WATCHDOG     = 8'h34;
  localparam logic [7:0] A_ALIVE        = 8'h38;
  localparam logic [7:0] A_STATUS       = 8'h40;
  localparam logic [7:0] A_TRIM_CP      = 8'h44;
  localparam logic [7:0] A_TRIM_CM      = 8'h48;
  localparam logic [7:0] A_CODES_CP     = 8'h4c;
  localparam logic [7:0] A_CODES_CM     = 8'h50;
  localparam logic [7:0] A_CODES_E      = 8'h54;
  localparam logic [7:0] A_H1           = 8'h58;
  localparam logic [7:0] A_LEVELS       = 8'h5c;
  localparam logic [7:0] A_PRBS_ERRORS  = 8'h60;

  function automatic logic [31:0] pack_codes(input logic [3:0][6:0] codes);
    return {1'b0, codes[3], 1'b0, codes[2], 1'b0, codes[1], 1'b0, codes[0]};
  endfunction

  function automatic logic [3:0][6:0] unpack_codes(input logic [31:0] value);
    return {value[30:24], value[22:16], value[14:8], value[6:0]};
  endfunction

  // pclk side

  logic        line_idle_reg;
  logic [31:0] watchdog_limit;
  logic [15:0] alive_limit;
  logic        start_req;
  logic        start_ack_sync;
  logic        snap_req;
  logic        snap_ack_sync;
  logic        heartbeat_sync;
  logic        heartbeat_seen;
  logic        armed;
  logic        failed_no_clock;
  logic        failed_timeout;
  logic        failed;
  cause_t      failed_cause;
  logic [15:0] silence;
  logic [31:0] busy_cycles;
  state_t      last_state;
  status_t     shown;
  state_t      state_shown;
  cause_t      cause_shown;

  // clk_word side
  logic        start_req_sync;
  logic        start_ack;
  logic        snap_req_sync;
  logic        snap_ack;
  logic        heartbeat;
  logic [2:0]  heartbeat_count;
  status_t     status_hold;

  assign failed       = failed_no_clock || failed_timeout;
  assign failed_cause = cause_t'(failed_no_clock ? CAUSE_NO_CLOCK :
                                failed_timeout  ? CAUSE_TIMEOUT : CAUSE_NONE);

  logic start_pending;
  assign start_pending = start_req != start_ack_sync;

  // APB decode
  logic write;
  logic read;
  logic known;
  logic locked;
  logic start_write;
  logic start_refused;
  assign write = psel && penable && pwrite;
  assign read  = psel && !pwrite;

  always_comb begin
    case (paddr)
      A_CTRL, A_BOOST, A_OVERRIDE, A_OVERRIDE_CP, A_OVERRIDE_CM, A_TRIM, A_SCURVE, A_STEPS,
      A_ADAPT_WORDS, A_TRACK, A_LEVEL, A_WAIT, A_SETTLE, A_WATCHDOG, A_ALIVE, A_STATUS,
      A_TRIM_CP, A_TRIM_CM, A_CODES_CP, A_CODES_CM, A_CODES_E, A_H1, A_LEVELS, A_PRBS_ERRORS:
        known = 1'b1;
      default:
        known = 1'b0;
    endcase
    locked = paddr >= A_TRIM && paddr <= A_SETTLE && start_pending;
  end

  assign start_write   = write && paddr == A_CTRL && pwdata[0];
  assign start_refused = start_pending || failed || soft_reset || pwdata[2];

  assign pready  = 1'b1;
  assign pslverr = psel && penable &&
                   (!known || (pwrite && (paddr >= A_STATUS || locked)) ||
                    (start_write && start_refused));

  // Registers
  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      line_idle_reg      <= 1'b0;
      soft_reset         <= 1'b0;
      boost              <= '0;
      override           <= 1'b0;
      override_cal_short <= 1'b0;
      override_frc_en    <= 1'b0;
      override_frc_sel   <= 1'b0;
      override_cp        <= '0;
      override_cm        <= '0;
      override_ce        <= '0;
      params.count_log2   <= 4'd5;
      params.trim_limit   <= 6'd63;
      params.code_wait    <= 4'd4;
      params.scurve_k     <= 4'd4;
      params.scurve_low   <= 8'd26;
      params.scurve_high  <= 8'd230;
      params.coarse_shift <= 4'd1;
      params.fine_shift   <= 4'd5;
      params.track_shift  <= 4'd6;
      params.hysteresis   <= 8'd64;
      params.coarse_words <= 16'd128;
      params.fine_words   <= 16'd512;
      params.track_words  <= 16'd128;
      params.min_hits     <= 16'd64;
      params.track_min_hits <= 16'd16;
      params.level_min    <= 7'd7;
      params.wait_timeout <= 24'h100000;
      params.settle_words <= 16'd256;
      watchdog_limit     <= 32'h0100_0000;
      alive_limit        <= 16'd1024;
    end else if (write && !locked)
      case (paddr)
        A_CTRL: begin
          line_idle_reg <= pwdata[1];
          soft_reset    <= pwdata[2];
        end
        A_BOOST:
          boost <= pwdata[2:0];
        A_OVERRIDE: begin
          override           <= pwdata[0];
          override_cal_short <= pwdata[1];
          override_frc_en    <= pwdata[2];
          override_frc_sel   <= pwdata[3];
          override_ce        <= pwdata[14:8];
        end
        A_OVERRIDE_CP:
          override_cp <= unpack_codes(pwdata);
        A_OVERRIDE_CM:
          override_cm <= unpack_codes(pwdata);
        A_TRIM: begin
          params.count_log2  <= pwdata[3:0];
          params.trim_limit  <= pwdata[21:16];
          params.code_wait   <= pwdata[27:24];
        end
        A_SCURVE: begin
          params.scurve_k    <= pwdata[3:0];
          params.scurve_low  <= pwdata[15:8];
          params.scurve_high <= pwdata[23:16];
        end
        A_STEPS: begin
          params.coarse_shift <= pwdata[3:0];
          params.fine_shift   <= pwdata[7:4];
          params.track_shift  <= pwdata[11:8];
          params.hysteresis   <= pwdata[23:16];
        end
        A_ADAPT_WORDS: begin
          params.coarse_words <= pwdata[15:0];
          params.fine_words   <= pwdata[31:16];
        end
        A_TRACK: begin
          params.track_words <= pwdata[15:0];
          params.min_hits    <= pwdata[31:16];
        end
        A_LEVEL: begin
          params.level_min      <= pwdata[6:0];
          params.track_min_hits <= pwdata[31:16];
        end
        A_WAIT:
          params.wait_timeout <= pwdata[23:0];
        A_SETTLE:
          params.settle_words <= pwdata[15:0];
        A_WATCHDOG:
          watchdog_limit <= pwdata;
        A_ALIVE:
          alive_limit <= pwdata[15:0];
        default: ;
      endcase

  // Handshakes, watchdog and clock-alive detector
  rx_sync u_start_ack (.clk(pclk), .rst_n(prst_n), .d(start_ack),  .q(start_ack_sync));
  rx_sync u_snap_ack  (.clk(pclk), .rst_n(prst_n), .d(snap_ack),   .q(snap_ack_sync));
  rx_sync u_heartbeat (.clk(pclk), .rst_n(prst_n), .d(heartbeat),  .q(heartbeat_sync));

  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      start_req      <= 1'b0;
      snap_req       <= 1'b0;
      heartbeat_seen <= 1'b0;
      armed           <= 1'b0;
      failed_no_clock <= 1'b0;
      failed_timeout  <= 1'b0;
      silence        <= '0;
      busy_cycles    <= '0;
      last_state     <= ST_RESET;
      shown          <= '0;
    end else if (soft_reset) begin
      // The clk_word side is held in reset, with both acks low
      start_req      <= 1'b0;
      snap_req       <= 1'b0;
      armed           <= 1'b0;
      failed_no_clock <= 1'b0;
      failed_timeout  <= 1'b0;
      silence        <= '0;
      busy_cycles    <= '0;
      last_state     <= ST_RESET;
      shown          <= '0;
      heartbeat_seen <= heartbeat_sync;
    end else begin
      if (start_write && !start_refused) begin
        start_req <= ~start_req;
        armed     <= 1'b1;
      end

      // Snapshot: the held status is steady whenever the ack has caught up
      if (snap_req == snap_ack_sync) begin
        shown    <= status_hold;
        snap_req <= ~snap_req;
      end

      heartbeat_seen <= heartbeat_sync;
      if (heartbeat_sync != heartbeat_seen || !armed)
        silence <= '0;
      else if (silence != 16'hffff)
        silence <= silence + 16'd1;

      last_state <= shown.state;
      if (shown.state != last_state ||
          !(shown.state == ST_TRIM || shown.state == ST_ADAPT || shown.state == ST_CHECK))
        busy_cycles <= '0;
      else if (busy_cycles != 32'hffff_ffff)
        busy_cycles <= busy_cycles + 32'd1;

      if (!failed && armed && silence >= alive_limit)
        failed_no_clock <= 1'b1;
      else if (!failed && busy_cycles >= watchdog_limit)
        failed_timeout <= 1'b1;
    end

  assign state_shown = state_t'(failed ? ST_FAIL : shown.state);
  assign cause_shown = cause_t'(failed ? failed_cause : shown.cause);
  assign irq         = state_shown == ST_DONE || state_shown == ST_FAIL;

  // Read data
  logic [31:0] override_cp_word;
  logic [31:0] override_cm_word;
  logic [31:0] trim_cp_word;
  logic [31:0] trim_cm_word;
  logic [31:0] codes_cp_word;
  logic [31:0] codes_cm_word;
  assign override_cp_word = pack_codes(override_cp);
  assign override_cm_word = pack_codes(override_cm);
  assign trim_cp_word     = pack_codes(shown.trim[3:0]);
  assign trim_cm_word     = pack_codes(shown.trim[7:4]);
  assign codes_cp_word    = pack_codes(shown.cp);
  assign codes_cm_word    = pack_codes(shown.cm);

  always_comb begin
    prdata = '0;
    if (read)
      case (paddr)
        A_CTRL:        prdata = {29'd0, soft_reset, line_idle_reg, 1'b0};
        A_BOOST:       prdata = {29'd0, boost};
        A_OVERRIDE:    prdata = {17'd0, override_ce, 4'd0, override_frc_sel, override_frc_en,
                                 override_cal_short, override};
        A_OVERRIDE_CP: prdata = override_cp_word;
        A_OVERRIDE_CM: prdata = override_cm_word;
        A_TRIM:        prdata = {4'd0, params.code_wait, 2'd0, params.trim_limit, 12'd0,
                                 params.count_log2};
        A_SCURVE:      prdata = {8'd0, params.scurve_high, params.scurve_low, 4'd0, params.scurve_k};
        A_STEPS:       prdata = {8'd0, params.hysteresis, 4'd0, params.track_shift,
                                 params.fine_shift, params.coarse_shift};
        A_ADAPT_WORDS: prdata = {params.fine_words, params.coarse_words};
        A_TRACK:       prdata = {params.min_hits, params.track_words};
        A_LEVEL:       prdata = {params.track_min_hits, 9'd0, params.level_min};
        A_WAIT:        prdata = {8'd0, params.wait_timeout};
        A_SETTLE:      prdata = {16'd0, params.settle_words};
        A_WATCHDOG:    prdata = watchdog_limit;
        A_ALIVE:       prdata = {16'd0, alive_limit};
        A_STATUS:      prdata = {17'd0, start_pending, shown.prbs_lock, shown.trim_done,
                                 shown.slicer, cause_shown, state_shown};
        A_TRIM_CP:     prdata = trim_cp_word;
        A_TRIM_CM:     prdata = trim_cm_word;
        A_CODES_CP:    prdata = codes_cp_word;
        A_CODES_CM:    prdata = codes_cm_word;
        A_CODES_E:     prdata = {8'd0, shown.h1_code, 1'b0, shown.trim[8], 1'b0, shown.ce};
        A_H1:          prdata = {{16{shown.h1_estimate[15]}}, shown.h1_estimate};
        A_LEVELS:      prdata = {shown.level01, shown.level11};
        A_PRBS_ERRORS: prdata = {8'd0, shown.prbs_errors};
        default:       prdata = '0;
      endcase
  end

  // clk_word side

  rx_sync u_start_req (.clk(clk_word), .rst_n(wrst_n), .d(start_req),             .q(start_req_sync));
  rx_sync u_snap_req  (.clk(clk_word), .rst_n(wrst_n), .d(snap_req),              .q(snap_req_sync));
  rx_sync u_line_idle (.clk(clk_word), .rst_n(wrst_n), .d(line_idle_reg),         .q(line_idle));
  rx_sync u_no_clock  (.clk(clk_word), .rst_n(wrst_n), .d(failed_no_clock),       .q(abort_no_clock));
  rx_sync u_timeout   (.clk(clk_word), .rst_n(wrst_n), .d(failed_timeout),        .q(abort_timeout));

  assign start = start_req_sync != start_ack;

  always_ff @(posedge clk_word or negedge wrst_n)
    if (!wrst_n) begin
      start_ack       <= 1'b0;
      snap_ack        <= 1'b0;
      heartbeat       <= 1'b0;
      heartbeat_count <= '0;
      status_hold     <= '0;
    end else begin
      start_ack <= start_req_sync;
      if (snap_req_sync != snap_ack) begin
        status_hold <= status;
        snap_ack    <= snap_req_sync;
      end
      heartbeat_count <= heartbeat_count + 3'd1;
      if (heartbeat_count == 3'd7)
        heartbeat <= ~heartbeat;
    end

endmodule
