// PRBS7 (x^7 + x^6 + 1) checker with its own generator, 32 bits a word, bit 0 first. Unlocked, it
// checks each bit against the two received bits 6 and 7 before it. After LOCK_WORDS clean words it
// loads its generator from the last seven bits received and compares every later word against the
// generator alone, so one wrong bit on the line counts once and not three times, until a word with
// more than UNLOCK_ERRORS errors drops the lock.
module rx_prbs7 #(
  parameter int LOCK_WORDS    = 4,
  parameter int UNLOCK_ERRORS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        clear,
  output logic        lock,
  output logic [23:0] errors
);

  // Next 32 bits of the sequence after the seven in state (state[6] the latest)
  function automatic logic [31:0] generate_word(input logic [6:0] state);
    logic [38:0] bits;
    bits[6:0] = state;
    for (int i = 0; i < 32; i++)
      bits[i + 7] = bits[i] ^ bits[i + 1];
    return bits[38:7];
  endfunction

  function automatic logic [5:0] popcount(input logic [31:0] value);
    logic [5:0] sum;
    sum = '0;
    for (int i = 0; i < 32; i++)
      sum = sum + 6'(value[i]);
    return sum;
  endfunction

  logic [6:0]  previous;
  logic [6:0]  generator;
  logic [2:0]  clean_words;
  logic [31:0] self_mismatch;
  logic [31:0] reference;
  logic [5:0]  word_errors;
  logic [24:0] error_sum;

  // Self-synchronising check
  logic [38:0] history;
  assign history = {word, previous};
  always_comb
    for (int i = 0; i < 32; i++)
      self_mismatch[i] = word[i] ^ history[i] ^ history[i + 1];

  assign reference   = generate_word(generator);
  assign word_errors = popcount(word ^ reference);
  assign error_sum   = {1'b0, errors} + 25'(word_errors);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous    <= '0;
      generator   <= '0;
      clean_words <= '0;
      lock        <= 1'b0;
    end else begin
      previous <= word[31:25];
      if (!lock) begin
        if (self_mismatch == '0 && word != '0) begin
          if (clean_words == 3'(LOCK_WORDS - 1)) begin
            lock      <= 1'b1;
            generator <= word[31:25];
          end
          clean_words <= clean_words + 3'd1;
        end else
          clean_words <= '0;
      end else begin
        generator <= reference[31:25];
        if (word_errors > 6'(UNLOCK_ERRORS)) begin
          lock        <= 1'b0;
          clean_words <= '0;
        end
      end
    end

  // Saturating error count
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      errors <= '0;
    else if (clear)
      errors <= '0;
    else if (lock)
      errors <= error_sum[24] ? '1 : error_sum[23:0];

endmodule
