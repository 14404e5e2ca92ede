// Sequencer reset test, no output unknown once RST_N has been low
`timescale 1ns/10ps

module napwell_sequencer_reset_tb;

  parameter int WAKE_CYCLES = 2;
  parameter int CYCLES      = 400;
  parameter int SEED        = 1;

  localparam realtime PERIOD        = 20.0;
  localparam realtime INPUT_DELAY   = 1.0;
  localparam realtime SETTLE        = 0.1;
  localparam int      MESSAGE_LIMIT = 20;

  logic CLK = 1'b0;
  logic RST_N;
  logic SLEEP;

  wire  [4:0] outputs;
  logic [4:0] seen_unknown = '0;

  int  seed;
  bit  checking;
  int  checks;
  int  unknown_samples;
  int  cycles;

  // Device
`ifdef GATE_LEVEL
  napwell_sequencer dut (
`else
  napwell_sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
`endif
    .CLK(CLK),
    .RST_N(RST_N),
    .SLEEP(SLEEP),
    .READY(outputs[4]),
    .ARRAY_SLEEP(outputs[3]),
    .PERIPH_SLEEP(outputs[2]),
    .WL_CLAMP(outputs[1]),
    .PRE_FORCE(outputs[0])
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // Unknown outputs
  function automatic string output_name(input int index);
    case (index)
      4:       return "READY";
      3:       return "ARRAY_SLEEP";
      2:       return "PERIPH_SLEEP";
      1:       return "WL_CLAMP";
      default: return "PRE_FORCE";
    endcase
  endfunction

  task automatic check(input string at);
    checks++;
    for (int index = 0; index < 5; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (unknown_samples < MESSAGE_LIMIT)
          $display("%0.2f ns: %s is %b after %s", $realtime, output_name(index), outputs[index], at);
        unknown_samples++;
        seen_unknown[index] = 1'b1;
      end
    end
  endtask

  always @(posedge CLK) begin
    #(SETTLE);
    if (checking) check("a rising edge");
  end

  always @(negedge CLK) begin
    #(SETTLE);
    if (checking) check("a falling edge");
  end

  always @(RST_N) begin
    #(SETTLE);
    if (checking) check("an RST_N edge");
  end

  // Stimulus
  task automatic next_edge(input logic sleep_value);
    @(posedge CLK);
    cycles++;
    #(INPUT_DELAY);
    SLEEP = sleep_value;
  endtask

  // SLEEP is unknown while reset is held, as from a host that is itself
  // still in reset.
  task automatic held_reset(input int edges);
    SLEEP = 1'bx;
    repeat (edges - 1) next_edge(1'bx);
    next_edge(1'b1);
  endtask

  // Reset is applied by a nonblocking assignment at time zero, so the change
  // from unknown to low reaches every process that waits on RST_N.
  initial begin
    seed = SEED;
    RST_N <= 1'b0;
    #(SETTLE);
    checking = 1'b1;
    check("reset at time zero");

    held_reset(4);
    #(4.0) RST_N = 1'b1;
    repeat (4) next_edge(1'b1);
    repeat (8) next_edge(1'b0);
    repeat (8) next_edge(1'b1);
    repeat (8) next_edge(1'b0);

    // Reset again in ACTIVE
    #(3.0) RST_N = 1'b0;
    held_reset(3);
    #(7.0) RST_N = 1'b1;

    while (cycles < CYCLES) next_edge(($random(seed) & 3) == 0 ? ~SLEEP : SLEEP);
    repeat (2) @(posedge CLK);

    $display("SUMMARY reset_checks %0d unknown_samples %0d unknown_outputs %0d cycles %0d",
             checks, unknown_samples, $countones(seen_unknown), cycles);
    $finish;
  end

endmodule
