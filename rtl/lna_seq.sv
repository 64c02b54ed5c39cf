// lna_seq: the production test sequencer of prairie-lna.
// IDLE (mission mode) -> BIAS on test_en -> ZERO -> SIGNAL -> BIAS ..., one state for each synchronised
// rising edge of step. det_en, sel_bias and sel_det are registered, gated by test_en and en with no clock,
// and a select changes only through one clock with both gates open. rst_n low, test_en low or en low
// clears the state and the synchronisers at once; their release is synchronised, so a test always starts
// in BIAS.
// 10 MHz clock from the microcontroller; step is asynchronous to it (the tester's strobe).
module lna_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       en,         // 0: the macro's power-down
    input  logic       step,
    output logic       det_en,
    output logic       sel_bias,
    output logic       sel_det,
    output logic [1:0] state      // read back by the tester: 00 IDLE, 01 BIAS, 10 ZERO, 11 SIGNAL
);

  typedef enum logic [1:0] {
    IDLE   = 2'b00,
    BIAS   = 2'b01,
    ZERO   = 2'b10,
    SIGNAL = 2'b11
  } state_t;

  state_t     current, next;
  logic [1:0] run_sync;
  logic [2:0] step_sync;
  logic       run_n;
  logic       step_rise;
  logic       det_en_q, sel_bias_q, sel_det_q;

  // test_en or en low clears like rst_n, with no clock, so that a test entered after a stopped-clock exit
  // or after power-down starts in BIAS
  wire test_on = test_en & en;
  wire clear_n = rst_n & test_on;

  // reset synchroniser: asserted at once, released on the second clock
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) run_sync <= 2'b00;
    else          run_sync <= {run_sync[0], 1'b1};

  assign run_n = run_sync[1];

  // step synchroniser and rising edge
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) step_sync <= 3'b000;
    else        step_sync <= {step_sync[1:0], step};

  assign step_rise = step_sync[1] & ~step_sync[2];

  // next state
  always_comb begin
    next = current;
    case (current)
      IDLE:    next = BIAS;
      BIAS:    if (step_rise) next = ZERO;
      ZERO:    if (step_rise) next = SIGNAL;
      SIGNAL:  if (step_rise) next = BIAS;
      default: next = IDLE;
    endcase
  end

  // A select closes one clock after its state is entered and opens as the state is left, so a change
  // between vbmon and vdet has one dead clock with both gates open.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      current    <= IDLE;
      det_en_q   <= 1'b0;
      sel_bias_q <= 1'b0;
      sel_det_q  <= 1'b0;
    end else begin
      current    <= next;
      det_en_q   <= next != IDLE;
      sel_bias_q <= current == BIAS && next == BIAS;
      sel_det_q  <= current[1] && next[1];
    end

  // gated by test_en and en at once, with no clock
  assign det_en   = test_on & det_en_q;
  assign sel_bias = test_on & sel_bias_q;
  assign sel_det  = test_on & sel_det_q;
  assign state    = current;

endmodule
