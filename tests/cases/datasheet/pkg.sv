// Types of tests/cases/datasheet/regs.sv
package small_pkg;

  typedef enum logic [3:0] {
    ST_RESET = 4'd0,
    ST_DONE  = 4'd1
  } state_t;

  typedef struct packed {
    logic [3:0] count;
    logic [5:0] limit;
  } params_t;

  typedef struct packed {
    state_t          state;
    logic [2:0][3:0] trim;
    logic [15:0]     level;
  } status_t;

endpackage
