// Napwell power sequencer
//
// The sequencer walks the macro through power-on, wake, active use and
// retention, driving the two power headers, the wordline clamp, the precharge
// force and READY. It decides the next state at the rising edge of CLK and
// loads the outputs from that state at the falling edge, so an access that is
// in its high phase never sees an output move. RST_N clears everything at once
// and is released through a two-flop synchroniser.
//
// CLK may be held low only in RETAIN. From ACTIVE, that is after the falling
// edge that follows the second rising edge with SLEEP high (ENTER, then
// RETAIN). From the start of WAKE it takes WAKE_CYCLES + 2 rising edges with
// SLEEP high. CLK must run again before SLEEP falls.

module napwell_sequencer #(
  parameter int WAKE_CYCLES = 2
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic SLEEP,
  output logic READY,
  output logic ARRAY_SLEEP,
  output logic PERIPH_SLEEP,
  output logic WL_CLAMP,
  output logic PRE_FORCE
);

  localparam int COUNT_WIDTH = WAKE_CYCLES > 1 ? $clog2(WAKE_CYCLES) : 1;

  if (WAKE_CYCLES < 1) begin : g_bad_wake_cycles
    $error("WAKE_CYCLES must be at least 1");
  end

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    WAKE   = 3'd1,
    ACTIVE = 3'd2,
    ENTER  = 3'd3,
    RETAIN = 3'd4
  } state_t;

  state_t state;
  logic [COUNT_WIDTH-1:0] wake_count;
  logic [1:0] reset_sync;
  logic reset_n;

  // Reset synchroniser
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // State, rising edge
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      state      <= OFF;
      wake_count <= '0;
    end else begin
      wake_count <= '0;
      case (state)
        OFF, RETAIN:
          if (!SLEEP) state <= WAKE;
        WAKE:
          if (wake_count == COUNT_WIDTH'(WAKE_CYCLES - 1)) state <= ACTIVE;
          else wake_count <= wake_count + 1'b1;
        ACTIVE:
          if (SLEEP) state <= ENTER;
        ENTER:
          if (SLEEP) state <= RETAIN;
          else state <= ACTIVE;
        default:
          state <= OFF;
      endcase
    end
  end

  // Outputs, falling edge
  always_ff @(negedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      READY        <= 1'b0;
      WL_CLAMP     <= 1'b1;
      PRE_FORCE    <= 1'b1;
      PERIPH_SLEEP <= 1'b1;
      ARRAY_SLEEP  <= 1'b1;
    end else begin
      READY        <= state == ACTIVE;
      WL_CLAMP     <= state != ACTIVE;
      PRE_FORCE    <= state != ACTIVE;
      PERIPH_SLEEP <= state == OFF || state == RETAIN;
      ARRAY_SLEEP  <= state == OFF || state == RETAIN;
    end
  end

endmodule
