// Sequencer reference model, from the state table in README.md
`timescale 1ns/10ps

package sequencer_model_pkg;
  typedef enum logic [2:0] {OFF, WAKE, ACTIVE, ENTER, RETAIN} sequence_state_t;
endpackage

module sequencer_model
  import sequencer_model_pkg::*;
#(
  parameter int WAKE_CYCLES = 2
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic SLEEP,
  output sequence_state_t state,
  output logic READY,
  output logic ARRAY_SLEEP,
  output logic PERIPH_SLEEP,
  output logic WL_CLAMP,
  output logic PRE_FORCE
);

  // Rising edges seen since RST_N rose, up to the synchroniser's two, and
  // rising edges in WAKE
  int release_edges;
  int wake_edges;

  task automatic drive(input logic ready, input logic clamp, input logic sleep);
    READY        = ready;
    WL_CLAMP     = clamp;
    PRE_FORCE    = clamp;
    ARRAY_SLEEP  = sleep;
    PERIPH_SLEEP = sleep;
  endtask

  task automatic load_outputs(input sequence_state_t from);
    case (from)
      OFF, RETAIN: drive(1'b0, 1'b1, 1'b1);
      WAKE, ENTER: drive(1'b0, 1'b1, 1'b0);
      ACTIVE:      drive(1'b1, 1'b0, 1'b0);
    endcase
  endtask

  task automatic enter_reset();
    release_edges = 0;
    wake_edges    = 0;
    state         = OFF;
    load_outputs(OFF);
  endtask

  task automatic rising_edge();
    if (release_edges < 2) begin
      release_edges++;
    end else begin
      case (state)
        OFF, RETAIN:
          if (!SLEEP) begin
            state      = WAKE;
            wake_edges = 0;
          end
        WAKE: begin
          wake_edges++;
          if (wake_edges == WAKE_CYCLES) state = ACTIVE;
        end
        ACTIVE:
          if (SLEEP) state = ENTER;
        ENTER:
          if (SLEEP) state = RETAIN;
          else state = ACTIVE;
      endcase
    end
  endtask

  // Unknown until RST_N is first seen low
  initial begin
    state         = OFF;
    release_edges = 0;
    wake_edges    = 0;
    {READY, ARRAY_SLEEP, PERIPH_SLEEP, WL_CLAMP, PRE_FORCE} = 'x;
  end

  always @(negedge RST_N) enter_reset();

  // Rising edge, state
  always @(posedge CLK) begin
    if (RST_N === 1'b1) rising_edge();
    else if (RST_N === 1'b0) enter_reset();
  end

  // Falling edge, outputs
  always @(negedge CLK) begin
    if (RST_N === 1'b1) load_outputs(state);
  end

endmodule
