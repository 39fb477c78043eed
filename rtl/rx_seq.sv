// Calibration sequencer, in clk_word. After start and the SoC's line_idle it trims the nine
// slicers with the CTLE input shorted (binary search to half ones, then an S-curve check), waits
// for data, and adapts the error slicer's threshold by pattern-filtered sign-sign LMS to the level
// of a one after a one and after a zero. h1 is their difference, and the DFE codes become
// trim +- h1. In DONE the same loop keeps tracking h1 slowly and watches the levels for a loss of
// signal.
module rx_seq
  import rx_pkg::*;
(
  input  logic            clk,
  input  logic            rst_n,
  input  logic [31:0]     word,
  input  logic [7:0]      err,
  input  logic            start,
  input  params_t         params_in,
  input  logic            line_idle,
  input  logic            abort_no_clock,
  input  logic            abort_timeout,
  output logic            cal_short,
  output logic            frc_en,
  output logic            frc_sel,
  output logic [3:0][6:0] cp,
  output logic [3:0][6:0] cm,
  output logic [6:0]      ce,
  output state_t          state,
  output cause_t          cause,
  output logic [3:0]      slicer,
  output logic            trim_done,
  output logic [8:0][6:0] trim,
  output logic [7:0]      h1_code,
  output logic [15:0]     h1_estimate,
  output logic [15:0]     level11,
  output logic [15:0]     level01,
  output logic            done_entry
);

  typedef enum logic [2:0] {
    TRIM_SEARCH, TRIM_FINAL, TRIM_RANGE, TRIM_HIGH, TRIM_LOW
  } trim_step_t;

  typedef enum logic [1:0] {
    MEAS_WAIT, MEAS_COUNT, MEAS_DONE
  } measure_t;

  typedef enum logic [1:0] {
    GEAR_BLANK, GEAR_COARSE, GEAR_FINE, GEAR_TRACK
  } gear_t;

  function automatic logic [6:0] saturate(input logic signed [9:0] value);
    if (value > 10'sd63)
      return 7'h3f;
    else if (value < -10'sd64)
      return 7'h40;
    else
      return value[6:0];
  endfunction

  function automatic logic saturates(input logic signed [9:0] value);
    return (value > 10'sd63) || (value < -10'sd64);
  endfunction

  // The dithered error code reaches the level's next code up when it has a fraction
  function automatic logic level_saturates(input logic signed [15:0] value, input logic [6:0] base);
    logic signed [9:0] low;
    low = 10'(signed'(base)) + 10'(signed'(value[15:8]));
    return saturates(low) || (value[7:0] != 8'h00 && saturates(low + 10'sd1));
  endfunction

  function automatic logic signed [7:0] clamp_h1(input logic signed [16:0] value);
    if (value > 17'sd127)
      return 8'sd127;
    else if (value < -17'sd128)
      return -8'sd128;
    else
      return value[7:0];
  endfunction

  params_t         p;
  logic [23:0]     count;
  logic [15:0]     hits;
  logic [15:0]     settle;
  logic            line_was_idle;
  logic            check_codes;

  // Trim: five search lanes, the four phases' slicers of the group and the error slicer
  logic            group;
  trim_step_t      trim_step;
  measure_t        measure;
  logic [2:0]      step_index;
  logic [4:0][7:0] code;
  logic [4:0][13:0] ones;
  logic [3:0]      window_log2;
  logic [13:0]     half_count;
  logic [13:0]     low_count;
  logic [13:0]     high_count;
  logic [13:0]     count_words;

  // LMS
  logic               squelch;      // ADAPT's first count, with the error slicer at Lmin
  logic               pattern;      // 0: one after a one, 1: one after a zero
  gear_t              gear;
  logic signed [15:0] a11;
  logic signed [15:0] a01;
  logic [7:0]         dither;
  logic [3:0]         previous_bits;
  logic signed [7:0]  h1;

  // Counts of a power-of-two window need no multiplier; at most 1024 words
  assign window_log2 = p.count_log2 > 4'd10 ? 4'd10 : p.count_log2;
  assign count_words = 14'd1 << window_log2;
  assign half_count  = 14'd4 << window_log2;
  assign low_count   = 14'((22'(p.scurve_low) << window_log2) >> 5);
  assign high_count  = 14'((22'(p.scurve_high) << window_log2) >> 5);

  // Ones of this word, per phase and for the error slicer
  function automatic logic [3:0] ones_of_phase(input logic [31:0] value, input int phase);
    logic [3:0] sum;
    sum = '0;
    for (int r = 0; r < 8; r++)
      sum = sum + 4'(value[4 * r + phase]);
    return sum;
  endfunction

  logic [3:0][3:0] phase_ones;
  logic [3:0]      error_ones;
  assign phase_ones[0] = ones_of_phase(word, 0);
  assign phase_ones[1] = ones_of_phase(word, 1);
  assign phase_ones[2] = ones_of_phase(word, 2);
  assign phase_ones[3] = ones_of_phase(word, 3);
  assign error_ones    = ones_of_phase({24'd0, err}, 0) + ones_of_phase({24'd0, err}, 1) +
                         ones_of_phase({24'd0, err}, 2) + ones_of_phase({24'd0, err}, 3);

  logic [4:0] active;
  assign active = group ? 5'b01111 : 5'b11111;

  logic [4:0][13:0] ones_next;
  always_comb
    for (int j = 0; j < 5; j++)
      ones_next[j] = ones[j] + 14'(j == 4 ? error_ones : phase_ones[j]);

  // Codes under trim, moved by k for the S-curve
  logic signed [7:0] trim_offset;
  logic [4:0][6:0]   trim_applied;
  assign trim_offset = trim_step == TRIM_HIGH ? 8'(p.scurve_k) :
                       trim_step == TRIM_LOW  ? -8'(p.scurve_k) : 8'sd0;
  for (genvar j = 0; j < 5; j++) begin : trim_codes
    assign trim_applied[j] = saturate(10'(signed'(code[j])) + 10'(trim_offset));
  end

  // Trim checks
  logic [4:0] out_of_range;
  logic [4:0] too_many_ones;
  logic [4:0] too_few_ones;
  always_comb
    for (int j = 0; j < 5; j++) begin
      out_of_range[j] = active[j] &&
                        (signed'(code[j]) == -8'sd63 || signed'(code[j]) == 8'sd64 ||
                         signed'(code[j]) > signed'({2'b00, p.trim_limit}) ||
                         signed'(code[j]) < -signed'({2'b00, p.trim_limit}));
      too_many_ones[j] = active[j] && ones[j] > low_count;
      too_few_ones[j]  = active[j] && ones[j] < high_count;
    end

  // Slicer index of the first failing lane: 0..3 the +h1 slicers, 4..7 the -h1 slicers, 8 the
  // error slicer
  function automatic logic [3:0] failing_slicer(input logic [4:0] flags, input logic minus_group);
    logic [3:0] index;
    index = NO_SLICER;
    if (flags[4])
      index = 4'd8;
    for (int j = 3; j >= 0; j--)
      if (flags[j])
        index = minus_group ? 4'(4 + j) : 4'(j);
    return index;
  endfunction

  function automatic logic [3:0] first_set(input logic [8:0] flags);
    logic [3:0] index;
    index = NO_SLICER;
    for (int s = 8; s >= 0; s--)
      if (flags[s])
        index = 4'(s);
    return index;
  endfunction

  // Pattern filter: the sample is a one and its previous bit is the pattern's. Two more bits must be
  // zeros in both patterns. Bit n-2 keeps a large h2 from splitting each level into two clusters,
  // between which sign-sign LMS has no gradient. Bit n-4 is the error slicer's own previous sample,
  // whose decision a late (small) error decision repeats; after a zero that is always 0, so both
  // levels carry the same offset from the slicer's sensitivity and h1 keeps none of it.
  function automatic logic [7:0] votes(input logic [35:0] bits, input logic [7:0] above,
                                       input logic one_before);
    logic [3:0] up;
    logic [3:0] down;
    up   = '0;
    down = '0;
    for (int r = 0; r < 8; r++)
      if (bits[4 * r + 4] && bits[4 * r + 3] == one_before && !bits[4 * r + 2] && !bits[4 * r]) begin
        if (above[r]) up = up + 4'd1;
        else          down = down + 4'd1;
      end
    return {up, down};
  endfunction

  logic [3:0] ups;
  logic [3:0] downs;
  assign {ups, downs} = votes({word, previous_bits}, err, !pattern);

  // LMS step of this word
  function automatic logic [3:0] step_shift(input logic [3:0] shift);
    return shift > 4'd8 ? 4'd8 : shift;
  endfunction

  function automatic logic signed [15:0] clamp_level(input logic signed [17:0] value);
    if (value > 18'sd32767)
      return 16'sh7fff;
    else if (value < -18'sd32768)
      return 16'sh8000;
    else
      return value[15:0];
  endfunction

  logic signed [15:0] level;
  logic [3:0]         shift;
  logic signed [17:0] level_step;
  logic signed [15:0] level_next;
  assign level      = pattern ? a01 : a11;
  assign shift      = step_shift(gear == GEAR_COARSE ? p.coarse_shift :
                                 gear == GEAR_FINE   ? p.fine_shift : p.track_shift);
  assign level_step = (18'(signed'({1'b0, ups})) - 18'(signed'({1'b0, downs}))) <<< (4'd8 - shift);
  assign level_next = clamp_level(18'(level) + level_step);

  // The error code dithers between neighbours so that its mean is the fractional level
  logic [8:0]        dither_sum;
  logic signed [9:0] error_target;
  assign dither_sum   = {1'b0, dither} + {1'b0, level[7:0]};
  assign error_target = 10'(signed'(trim[8])) + 10'(signed'(level[15:8])) + 10'(dither_sum[8]);

  // h1 in DFE steps (the error step is two DFE steps), its codes and the level checks
  logic signed [16:0] h1_fraction;
  logic signed [16:0] h1_magnitude;
  logic signed [16:0] h1_rounded;
  logic signed [16:0] h1_applied;
  logic signed [16:0] hysteresis;
  logic signed [16:0] level_floor;
  logic signed [7:0]  h1_new;
  logic [3:0][6:0]    cp_from_h1;
  logic [3:0][6:0]    cm_from_h1;
  logic [8:0]         code_saturated;
  logic               no_signal;

  assign h1_fraction  = 17'(a11) - 17'(a01);
  assign h1_magnitude = h1_fraction < 0 ? -h1_fraction : h1_fraction;
  assign h1_rounded   = (h1_fraction + 17'sd128) >>> 8;
  assign h1_applied   = 17'(h1) <<< 8;
  assign hysteresis   = signed'(17'(p.hysteresis));
  assign level_floor  = signed'(17'({p.level_min, 8'h00}));
  assign no_signal    = 17'(a11) < level_floor || 17'(a01) < level_floor ||
                        h1_magnitude >= 17'(a11) <<< 1 || h1_magnitude >= 17'(a01) <<< 1;

  assign h1_new = h1_fraction > h1_applied + 17'sd128 + hysteresis && h1 != 8'sd127  ? h1 + 8'sd1 :
                  h1_fraction < h1_applied - 17'sd128 - hysteresis && h1 != -8'sd128 ? h1 - 8'sd1 :
                  h1;

  // Functions stay out of always_comb: Icarus 12 makes such a block sensitive to the function's
  // arguments, and two blocks calling one function then wake each other without end.
  for (genvar k = 0; k < 4; k++) begin : dfe_codes
    assign cp_from_h1[k]         = saturate(10'(signed'(trim[k])) + 10'(h1));
    assign cm_from_h1[k]         = saturate(10'(signed'(trim[4 + k])) - 10'(h1));
    assign code_saturated[k]     = saturates(10'(signed'(trim[k])) + 10'(h1));
    assign code_saturated[4 + k] = saturates(10'(signed'(trim[4 + k])) - 10'(h1));
  end
  assign code_saturated[8] = level_saturates(a11, trim[8]) || level_saturates(a01, trim[8]);

  // Sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      p             <= '0;
      state         <= ST_RESET;
      cause         <= CAUSE_NONE;
      slicer        <= NO_SLICER;
      trim_done     <= 1'b0;
      trim          <= '0;
      count         <= '0;
      hits          <= '0;
      settle        <= '0;
      line_was_idle <= 1'b1;
      check_codes   <= 1'b0;
      group         <= 1'b0;
      trim_step     <= TRIM_SEARCH;
      measure       <= MEAS_WAIT;
      step_index    <= '0;
      code          <= '0;
      ones          <= '0;
      squelch       <= 1'b0;
      pattern       <= 1'b0;
      gear          <= GEAR_BLANK;
      a11           <= '0;
      a01           <= '0;
      dither        <= '0;
      previous_bits <= '0;
      h1            <= '0;
      done_entry    <= 1'b0;
    end else begin
      previous_bits <= word[31:28];
      done_entry    <= 1'b0;

      if (start) begin
        p         <= params_in;
        state     <= ST_WAIT_IDLE;
        cause     <= CAUSE_NONE;
        slicer    <= NO_SLICER;
        trim_done <= 1'b0;
        trim      <= '0;
        count     <= '0;
        a11       <= '0;
        a01       <= '0;
        h1        <= '0;
      end else if ((abort_no_clock || abort_timeout) && state != ST_RESET && state != ST_FAIL) begin
        state <= ST_FAIL;
        cause <= cause_t'(abort_no_clock ? CAUSE_NO_CLOCK : CAUSE_TIMEOUT);
      end else
        case (state)

          ST_WAIT_IDLE:
            if (line_idle) begin
              state      <= ST_TRIM;
              group      <= 1'b0;
              trim_step  <= TRIM_SEARCH;
              measure    <= MEAS_WAIT;
              step_index <= '0;
              code       <= '0;
              count      <= '0;
            end else if (count >= p.wait_timeout) begin
              state <= ST_FAIL;
              cause <= CAUSE_TIMEOUT;
            end else
              count <= count + 24'd1;

          ST_TRIM:
            if (trim_step == TRIM_RANGE) begin
              if (|out_of_range) begin
                state  <= ST_FAIL;
                cause  <= CAUSE_TRIM_RANGE;
                slicer <= failing_slicer(out_of_range, group);
              end else begin
                trim_step <= TRIM_HIGH;
                measure   <= MEAS_WAIT;
                count     <= '0;
              end
            end else
              case (measure)
                MEAS_WAIT:
                  if (count >= 24'(p.code_wait)) begin
                    measure <= MEAS_COUNT;
                    count   <= '0;
                    ones    <= '0;
                  end else
                    count <= count + 24'd1;

                MEAS_COUNT: begin
                  ones  <= ones_next;
                  count <= count + 24'd1;
                  if (count + 24'd1 >= 24'(count_words))
                    measure <= MEAS_DONE;
                end

                default: begin
                  measure <= MEAS_WAIT;
                  count   <= '0;
                  case (trim_step)
                    TRIM_SEARCH: begin
                      for (int j = 0; j < 5; j++)
                        if (active[j])
                          code[j] <= ones[j] > half_count ? code[j] + (8'd32 >> step_index)
                                                          : code[j] - (8'd32 >> step_index);
                      step_index <= step_index + 3'd1;
                      if (step_index == 3'd5)
                        trim_step <= TRIM_FINAL;
                    end
                    TRIM_FINAL: begin
                      for (int j = 0; j < 5; j++)
                        if (active[j] && ones[j] > half_count)
                          code[j] <= code[j] + 8'd1;
                      trim_step <= TRIM_RANGE;
                    end
                    TRIM_HIGH:
                      if (|too_many_ones) begin
                        state  <= ST_FAIL;
                        cause  <= CAUSE_NOT_QUIET;
                        slicer <= failing_slicer(too_many_ones, group);
                      end else
                        trim_step <= TRIM_LOW;
                    default:
                      if (|too_few_ones) begin
                        state  <= ST_FAIL;
                        cause  <= CAUSE_NOT_QUIET;
                        slicer <= failing_slicer(too_few_ones, group);
                      end else if (!group) begin
                        for (int k = 0; k < 4; k++)
                          trim[k] <= 7'(code[k]);
                        trim[8]    <= 7'(code[4]);
                        code       <= '0;
                        group      <= 1'b1;
                        trim_step  <= TRIM_SEARCH;
                        step_index <= '0;
                      end else begin
                        for (int k = 0; k < 4; k++)
                          trim[4 + k] <= 7'(code[k]);
                        state         <= ST_WAIT_DATA;
                        trim_done     <= 1'b1;
                        line_was_idle <= 1'b1;
                      end
                  endcase
                end
              endcase

          // The line must leave idle and settle before the time-out
          ST_WAIT_DATA:
            if (count >= p.wait_timeout) begin
              state <= ST_FAIL;
              cause <= CAUSE_NO_DATA;
            end else begin
              count         <= count + 24'd1;
              line_was_idle <= line_idle;
              if (line_idle || line_was_idle)
                settle <= '0;
              else if (settle >= p.settle_words) begin
                state   <= ST_ADAPT;
                squelch <= 1'b1;
                pattern <= 1'b0;
                gear    <= GEAR_BLANK;
                count   <= '0;
                hits    <= '0;
                a11     <= '0;
                a01     <= '0;
                dither  <= '0;
              end else
                settle <= settle + 16'd1;
            end

          // A line with signal puts at least one sample in eight above Lmin. Then each level in
          // turn: blank words for the new code, a coarse and a fine gear.
          ST_ADAPT: begin
            dither <= dither_sum[7:0];
            count  <= count + 24'd1;
            if (squelch) begin
              if (gear == GEAR_BLANK) begin
                if (count + 24'd1 >= 24'(p.code_wait)) begin
                  gear  <= GEAR_COARSE;
                  count <= '0;
                  ones  <= '0;
                end
              end else begin
                ones[4] <= ones_next[4];
                if (count + 24'd1 >= 24'(count_words)) begin
                  count   <= '0;
                  gear    <= GEAR_BLANK;
                  squelch <= 1'b0;
                  if (ones_next[4] < count_words) begin
                    state <= ST_FAIL;
                    cause <= CAUSE_NO_SIGNAL;
                  end
                end
              end
            end else if (gear == GEAR_BLANK) begin
              if (count + 24'd1 >= 24'(p.code_wait)) begin
                gear  <= GEAR_COARSE;
                count <= '0;
              end
            end else begin
              if (pattern) a01 <= level_next;
              else         a11 <= level_next;
              if (hits <= 16'hfff0)
                hits <= hits + 16'(ups) + 16'(downs);
              if (gear == GEAR_COARSE && count + 24'd1 >= 24'(p.coarse_words)) begin
                gear  <= GEAR_FINE;
                count <= '0;
              end else if (gear == GEAR_FINE && count + 24'd1 >= 24'(p.fine_words)) begin
                count <= '0;
                hits  <= '0;
                if (hits < p.min_hits) begin
                  state <= ST_FAIL;
                  cause <= CAUSE_STARVATION;
                end else if (!pattern) begin
                  // L01 starts from L11, so its blank words see the code they were made with
                  pattern <= 1'b1;
                  gear    <= GEAR_BLANK;
                  a01     <= level_next;
                end else begin
                  state       <= ST_CHECK;
                  check_codes <= 1'b0;
                end
              end
            end
          end

          // Levels first, then the codes of the rounded h1
          ST_CHECK:
            if (!check_codes) begin
              h1          <= clamp_h1(h1_rounded);
              check_codes <= 1'b1;
              if (no_signal) begin
                state <= ST_FAIL;
                cause <= CAUSE_NO_SIGNAL;
              end
            end else if (|code_saturated) begin
              state  <= ST_FAIL;
              cause  <= CAUSE_SATURATED;
              slicer <= first_set(code_saturated);
            end else begin
              state      <= ST_DONE;
              done_entry <= 1'b1;
              pattern    <= 1'b0;
              gear       <= GEAR_BLANK;
              count      <= '0;
            end

          // Slow tracking, one pattern a period; h1 moves one step at a period's end. With no input
          // the DFE's own feedback holds the decisions at all ones or all zeros and the levels stop
          // moving, so a period short of patterns is a loss of signal too.
          ST_DONE: begin
            dither <= dither_sum[7:0];
            count  <= count + 24'd1;
            if (|code_saturated) begin
              state  <= ST_FAIL;
              cause  <= CAUSE_SATURATED;
              slicer <= first_set(code_saturated);
            end else if (gear == GEAR_BLANK) begin
              hits <= '0;
              if (count + 24'd1 >= 24'(p.code_wait)) begin
                gear  <= GEAR_TRACK;
                count <= '0;
              end
            end else begin
              if (pattern) a01 <= level_next;
              else         a11 <= level_next;
              if (hits <= 16'hfff0)
                hits <= hits + 16'(ups) + 16'(downs);
              if (count + 24'd1 >= 24'(p.track_words)) begin
                count   <= '0;
                gear    <= GEAR_BLANK;
                pattern <= ~pattern;
                if (no_signal || hits < p.track_min_hits) begin
                  state <= ST_FAIL;
                  cause <= CAUSE_NO_SIGNAL;
                end else
                  h1 <= h1_new;
              end
            end
          end

          default: ;
        endcase
    end

  // Codes and analog controls
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_short <= 1'b0;
      frc_en    <= 1'b0;
      frc_sel   <= 1'b0;
      cp        <= '0;
      cm        <= '0;
      ce        <= '0;
    end else begin
      cal_short <= state == ST_TRIM;
      frc_en    <= state == ST_TRIM;
      frc_sel   <= state == ST_TRIM && !group;
      case (state)
        ST_TRIM: begin
          for (int k = 0; k < 4; k++) begin
            cp[k] <= group ? trim[k] : trim_applied[k];
            cm[k] <= group ? trim_applied[k] : 7'd0;
          end
          ce <= group ? trim[8] : trim_applied[4];
        end
        ST_WAIT_DATA: begin
          for (int k = 0; k < 4; k++) begin
            cp[k] <= trim[k];
            cm[k] <= trim[4 + k];
          end
          ce <= trim[8];
        end
        ST_ADAPT: begin
          for (int k = 0; k < 4; k++) begin
            cp[k] <= trim[k];
            cm[k] <= trim[4 + k];
          end
          ce <= squelch ? saturate(10'(signed'(trim[8])) + 10'(p.level_min)) : saturate(error_target);
        end
        ST_DONE: begin
          cp <= cp_from_h1;
          cm <= cm_from_h1;
          ce <= saturate(error_target);
        end
        ST_CHECK, ST_FAIL: ;
        default: begin
          cp <= '0;
          cm <= '0;
          ce <= '0;
        end
      endcase
    end

  assign h1_code     = h1;
  assign level11     = a11;
  assign level01     = a01;
  assign h1_estimate = h1_fraction > 17'sd32767 ? 16'sh7fff :
                       h1_fraction < -17'sd32768 ? 16'sh8000 : h1_fraction[15:0];

endmodule
