// Shared types of the receiver logic
package rx_pkg;

  typedef enum logic [3:0] {
    ST_RESET     = 4'd0,
    ST_WAIT_IDLE = 4'd1,
    ST_TRIM      = 4'd2,
    ST_WAIT_DATA = 4'd3,
    ST_ADAPT     = 4'd4,
    ST_CHECK     = 4'd5,
    ST_DONE      = 4'd6,
    ST_FAIL      = 4'd7
  } state_t;

  typedef enum logic [3:0] {
    CAUSE_NONE       = 4'd0,
    CAUSE_TRIM_RANGE = 4'd1,
    CAUSE_NOT_QUIET  = 4'd2,
    CAUSE_NO_DATA    = 4'd3,
    CAUSE_NO_SIGNAL  = 4'd4,
    CAUSE_STARVATION = 4'd5,
    CAUSE_SATURATED  = 4'd6,
    CAUSE_TIMEOUT    = 4'd7,
    CAUSE_NO_CLOCK   = 4'd8
  } cause_t;

  localparam logic [3:0] NO_SLICER = 4'd15;

  // Calibration parameters, carried from pclk to clk_word with the start handshake
  typedef struct packed {
    logic [3:0]  count_log2;    // N = 2^count_log2 words per ones count
    logic [5:0]  trim_limit;    // largest trim code magnitude accepted
    logic [3:0]  code_wait;     // words between a code change and its count
    logic [3:0]  scurve_k;      // codes either side of the trim point
    logic [7:0]  scurve_low;    // most ones at c + k, in 1/256 of the samples
    logic [7:0]  scurve_high;   // fewest ones at c - k, in 1/256 of the samples
    logic [3:0]  coarse_shift;  // LMS steps, 2^-shift error codes
    logic [3:0]  fine_shift;
    logic [3:0]  track_shift;
    logic [7:0]  hysteresis;    // DONE, in 1/256 DFE step
    logic [15:0] coarse_words;
    logic [15:0] fine_words;
    logic [15:0] track_words;
    logic [6:0]  level_min;     // error codes
    logic [15:0] min_hits;      // per ADAPT pattern
    logic [15:0] track_min_hits;  // per DONE period
    logic [23:0] wait_timeout;  // words, WAIT_IDLE and WAIT_DATA
    logic [15:0] settle_words;
  } params_t;

  // Sequencer and checker state, carried from clk_word to pclk by snapshot
  typedef struct packed {
    state_t           state;
    cause_t           cause;
    logic [3:0]       slicer;
    logic             trim_done;
    logic             prbs_lock;
    logic [8:0][6:0]  trim;
    logic [3:0][6:0]  cp;
    logic [3:0][6:0]  cm;
    logic [6:0]       ce;
    logic [7:0]       h1_code;
    logic [15:0]      h1_estimate;  // DFE steps, 8 fraction bits
    logic [15:0]      level11;      // error codes, 8 fraction bits
    logic [15:0]      level01;
    logic [23:0]      prbs_errors;
  } status_t;

endpackage
