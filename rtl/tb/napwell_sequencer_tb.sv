// Sequencer testbench, directed and fixed-seed random sequences against sequencer_model
`timescale 1ns/10ps

module napwell_sequencer_tb;
  import sequencer_model_pkg::*;

  parameter int WAKE_CYCLES   = 2;
  parameter int RANDOM_CYCLES = 20000;
  parameter int SEED          = 1;

  localparam realtime PERIOD        = 20.0;
  localparam realtime INPUT_DELAY   = 1.0;
  localparam realtime SETTLE        = 0.1;
  localparam int      MESSAGE_LIMIT = 20;
  localparam int      REACH_EDGES   = 20;
  localparam int      RESET_RECOVERY_EDGES = 2;

  logic CLK = 1'b0;
  logic RST_N;
  logic SLEEP;
  logic clock_held = 1'b0;

  wire  [4:0] actual;
  wire  [4:0] expected;
  sequence_state_t model_state;

  int  start_seed;
  int  seed;
  bit  random_phase;
  bit  reset_pending;
  int  directed_cycles;
  int  random_cycles;
  int  mismatches;
  int  high_phase_moves;
  int  stimulus_errors;
  int  messages;
  int  resets_in[5];
  int  visits[5];
  int  pulse_returns;
  int  wake_interrupts;
  int  clock_stops;
  int  wake_edges_plain;
  int  wake_edges_reset;
  int  wake_edges_early;
  int  late_wakes;
  sequence_state_t last_state = OFF;

  // Device and model
`ifdef GATE_LEVEL
  napwell_sequencer dut (
`else
  napwell_sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
`endif
    .CLK(CLK),
    .RST_N(RST_N),
    .SLEEP(SLEEP),
    .READY(actual[4]),
    .ARRAY_SLEEP(actual[3]),
    .PERIPH_SLEEP(actual[2]),
    .WL_CLAMP(actual[1]),
    .PRE_FORCE(actual[0])
  );

  sequencer_model #(.WAKE_CYCLES(WAKE_CYCLES)) model (
    .CLK(CLK),
    .RST_N(RST_N),
    .SLEEP(SLEEP),
    .state(model_state),
    .READY(expected[4]),
    .ARRAY_SLEEP(expected[3]),
    .PERIPH_SLEEP(expected[2]),
    .WL_CLAMP(expected[1]),
    .PRE_FORCE(expected[0])
  );

  // Clock, held low on request
  initial forever begin
    #(PERIOD / 2);
    CLK = clock_held ? 1'b0 : ~CLK;
  end

  function automatic string output_name(input int index);
    case (index)
      4:       return "READY";
      3:       return "ARRAY_SLEEP";
      2:       return "PERIPH_SLEEP";
      1:       return "WL_CLAMP";
      default: return "PRE_FORCE";
    endcase
  endfunction

  function automatic string state_name(input sequence_state_t state);
    return state.name();
  endfunction

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic note(input string text);
    if (messages < MESSAGE_LIMIT) $display("%0.2f ns: %s", $realtime, text);
    messages++;
  endtask

  // Comparison with the model
  task automatic compare(input string at);
    for (int index = 0; index < 5; index++) begin
      if (actual[index] !== expected[index]) begin
        mismatches++;
        note($sformatf("%s is %b after %s, the model gives %b (model in %s)",
                       output_name(index), actual[index], at, expected[index], state_name(model_state)));
      end
    end
  endtask

  always @(posedge CLK) begin
    #(SETTLE);
    compare("a rising edge");
  end

  always @(negedge CLK) begin
    #(SETTLE);
    compare("a falling edge");
  end

  always @(RST_N) begin
    #(SETTLE);
    compare("an RST_N edge");
  end

  // Outputs moving while CLK is high
  // Reset is asserted asynchronously, so a move while RST_N is low is left to
  // the comparisons.
  always @(actual) begin
    if (CLK !== 1'b0 && RST_N !== 1'b0) begin
      high_phase_moves++;
      note($sformatf("outputs moved to %b while CLK was high", actual));
    end
  end

  // Cycles and coverage
  always @(posedge CLK) begin
    if (!random_phase) directed_cycles++;
  end

  // The model's state changes only at rising edges and at reset, so the
  // state recorded after the last rising edge is the one that reset ends.
  always @(posedge CLK) begin
    #(SETTLE);
    visits[model_state]++;
    if (last_state == ENTER && model_state == ACTIVE) pulse_returns++;
    if (last_state == WAKE && SLEEP === 1'b1) wake_interrupts++;
    last_state = model_state;
  end

  always @(negedge RST_N) begin
    resets_in[last_state]++;
    last_state = OFF;
  end

  // Stimulus helpers, each returning INPUT_DELAY after a rising edge
  task automatic next_edge(input logic sleep_value);
    @(posedge CLK);
    #(INPUT_DELAY);
    SLEEP = sleep_value;
  endtask

  task automatic hold(input logic sleep_value, input int edges);
    SLEEP = sleep_value;
    repeat (edges) next_edge(sleep_value);
  endtask

  task automatic reach(input sequence_state_t target, input logic sleep_value);
    SLEEP = sleep_value;
    for (int edge_count = 0; edge_count < REACH_EDGES && model_state != target; edge_count++)
      next_edge(sleep_value);
    if (model_state != target) begin
      stimulus_errors++;
      note($sformatf("the model did not reach %s, it is in %s", state_name(target), state_name(model_state)));
    end
  endtask

  task automatic expect_state(input sequence_state_t target);
    if (model_state != target) begin
      stimulus_errors++;
      note($sformatf("the model is in %s where the sequence expects %s",
                     state_name(model_state), state_name(target)));
    end
  endtask

  // RST_N low at a delay after the present point, for a number of rising
  // edges, and high again at release_delay after the last of them
  task automatic pulse_reset(input realtime assert_delay, input int edges, input realtime release_delay);
    #(assert_delay) RST_N = 1'b0;
    repeat (edges) @(posedge CLK);
    #(release_delay) RST_N = 1'b1;
  endtask

  // Hold CLK low for a number of periods once the next falling edge has passed.
  // The request ends a quarter period off the clock's grid.
  task automatic stop_clock(input int periods);
    clock_held = 1'b1;
    clock_stops++;
    @(negedge CLK);
    #(periods * PERIOD - PERIOD / 4) clock_held = 1'b0;
  endtask

  // Directed sequences
  task automatic power_on();
    repeat (3) @(posedge CLK);
    #(INPUT_DELAY + 4.0) RST_N = 1'b1;
    hold(1'b1, 5);
    expect_state(OFF);
    reach(WAKE, 1'b0);
    reach(ACTIVE, 1'b0);
    hold(1'b0, 4);
  endtask

  task automatic sleep_and_wake();
    reach(ENTER, 1'b1);
    reach(RETAIN, 1'b1);
    hold(1'b1, 3);
    stop_clock(12);
    hold(1'b1, 2);
    reach(WAKE, 1'b0);
    reach(ACTIVE, 1'b0);
    hold(1'b0, 3);
  endtask

  task automatic sleep_pulses();
    SLEEP = 1'b1;
    next_edge(1'b0);
    expect_state(ENTER);
    next_edge(1'b0);
    expect_state(ACTIVE);
    hold(1'b0, 2);

    // Two pulses back to back
    SLEEP = 1'b1;
    next_edge(1'b0);
    next_edge(1'b1);
    expect_state(ACTIVE);
    next_edge(1'b0);
    expect_state(ENTER);
    next_edge(1'b0);
    expect_state(ACTIVE);
    hold(1'b0, 3);
  endtask

  // SLEEP high again after each number of edges in WAKE, the first of them
  // a one-edge low pulse in RETAIN
  task automatic sleep_during_wake();
    for (int edges = 0; edges <= WAKE_CYCLES; edges++) begin
      reach(RETAIN, 1'b1);
      hold(1'b1, 2);
      SLEEP = 1'b0;
      next_edge(1'b0);
      expect_state(WAKE);
      hold(1'b0, edges);
      reach(RETAIN, 1'b1);
    end
    reach(ACTIVE, 1'b0);
    hold(1'b0, 2);
  endtask

  task automatic reset_in(input sequence_state_t target, input realtime assert_delay);
    case (target)
      OFF:    begin pulse_reset(3.0, 1, INPUT_DELAY + 2.0); hold(1'b1, 4); end
      WAKE:   begin reach(RETAIN, 1'b1); reach(WAKE, 1'b0); end
      ACTIVE: reach(ACTIVE, 1'b0);
      ENTER:  begin reach(ACTIVE, 1'b0); reach(ENTER, 1'b1); end
      RETAIN: reach(RETAIN, 1'b1);
    endcase
    pulse_reset(assert_delay, 2, INPUT_DELAY + 6.0);
    hold(SLEEP, 1);
    expect_state(OFF);
    reach(ACTIVE, 1'b0);
    hold(1'b0, 2);
  endtask

  // Reset asserted and released while CLK is stopped in RETAIN, then CLK again
  task automatic stopped_reset();
    reach(RETAIN, 1'b1);
    hold(1'b1, 1);
    clock_held = 1'b1;
    clock_stops++;
    @(negedge CLK);
    #(3 * PERIOD + 2.5) RST_N = 1'b0;
    #(2 * PERIOD) RST_N = 1'b1;
    #(2 * PERIOD) clock_held = 1'b0;
  endtask

  task automatic reset_while_stopped();
    stopped_reset();
    hold(1'b1, 4);
    expect_state(OFF);
    reach(ACTIVE, 1'b0);
    hold(1'b0, 2);
  endtask

  // Rising edges from SLEEP falling to the first one with READY high
  task automatic count_wake_edges(output int edges);
    edges = 0;
    while (actual[4] !== 1'b1 && edges < REACH_EDGES) begin
      @(posedge CLK);
      edges++;
    end
  endtask

  // A reset pulsed in RETAIN with CLK stopped. By the datasheet's rule SLEEP
  // falls no sooner than the second rising edge after RST_N rises, and the
  // wake must then take as many edges as one from RETAIN. SLEEP falling one
  // edge early is run too, and its count only reported.
  task automatic reset_in_retention(input int recovery_edges, output int edges);
    stopped_reset();
    hold(1'b1, recovery_edges);
    SLEEP = 1'b0;
    count_wake_edges(edges);
    hold(1'b0, 2);
  endtask

  task automatic wake_after_reset();
    reach(RETAIN, 1'b1);
    hold(1'b1, 2);
    SLEEP = 1'b0;
    count_wake_edges(wake_edges_plain);
    hold(1'b0, 2);

    reset_in_retention(RESET_RECOVERY_EDGES, wake_edges_reset);
    if (wake_edges_reset != wake_edges_plain) begin
      late_wakes++;
      note($sformatf("READY came %0d edges after SLEEP fell after a reset in retention, %0d after RETAIN",
                     wake_edges_reset, wake_edges_plain));
    end
    reset_in_retention(RESET_RECOVERY_EDGES - 1, wake_edges_early);
  endtask

  // Assertion in the high phase and in the low phase of every state, then a
  // second assertion while the synchroniser is still releasing
  task automatic resets();
    sequence_state_t target;
    target = target.first();
    repeat (target.num()) begin
      reset_in(target, 3.0);
      reset_in(target, 13.0);
      target = target.next();
    end

    pulse_reset(5.0, 1, INPUT_DELAY + 2.0);
    SLEEP = 1'b0;
    next_edge(1'b0);
    pulse_reset(1.5, 2, INPUT_DELAY + 14.0);
    reach(ACTIVE, 1'b0);
    hold(1'b0, 2);
  endtask

  // Random sequences
  // SLEEP holds each level for a drawn number of edges, most of them short so
  // that pulses and changes during WAKE are frequent.
  function automatic int run_length();
    int kind;
    kind = draw(10);
    if (kind < 3) return 1;
    if (kind < 7) return 2 + draw(3);
    return 5 + draw(10);
  endfunction

  // Reset edges are kept 0.3 ns or more from every clock edge, because a
  // release that meets a rising edge leaves the synchroniser's count to the
  // simulator's event order.
  localparam realtime EARLIEST = 0.3;
  localparam realtime LATEST   = PERIOD - INPUT_DELAY - 0.3;

  function automatic realtime offset_in_cycle();
    realtime offset;
    offset = EARLIEST + 0.01 * draw(int'((LATEST - EARLIEST) * 100.0));
    if (offset > PERIOD / 2 - INPUT_DELAY - 0.3 && offset < PERIOD / 2 - INPUT_DELAY + 0.3)
      offset = PERIOD / 2 - INPUT_DELAY + 0.3;
    return offset;
  endfunction

  // A pulse of no edges is released before the next rising edge.
  task automatic random_reset();
    realtime assert_delay;
    int edges;
    assert_delay  = offset_in_cycle();
    edges         = draw(4);
    if (edges == 0) begin
      #(assert_delay) RST_N = 1'b0;
      #(0.01 * (1 + draw(int'((LATEST - assert_delay) * 100.0) + 1))) RST_N = 1'b1;
    end else begin
      pulse_reset(assert_delay, edges, INPUT_DELAY + offset_in_cycle());
    end
    reset_pending = 1'b0;
  endtask

  // Resets and clock stops beside the SLEEP sequence
  event reset_request;
  event stop_request;

  always @(reset_request) random_reset();
  always @(stop_request) stop_clock(1 + draw(8));

  task automatic random_sequences();
    int level_edges = 0;
    random_phase = 1'b1;
    repeat (RANDOM_CYCLES) begin
      @(posedge CLK);
      random_cycles++;
      #(INPUT_DELAY);
      if (level_edges == 0) begin
        SLEEP = ~SLEEP;
        level_edges = run_length();
      end
      level_edges--;

      if (!reset_pending && draw(150) == 0) begin
        reset_pending = 1'b1;
        -> reset_request;
      end else if (!reset_pending && model_state == RETAIN && draw(4) == 0) begin
        -> stop_request;
      end
    end
  endtask

  initial begin
    start_seed = SEED;
    void'($value$plusargs("seed=%d", start_seed));
    seed = start_seed;
    SLEEP = 1'b1;
    RST_N <= 1'b0;

    power_on();
    sleep_and_wake();
    sleep_pulses();
    sleep_during_wake();
    resets();
    reset_while_stopped();
    wake_after_reset();
    random_sequences();

    wait (!reset_pending && !clock_held);
    repeat (2) @(posedge CLK);
    #(PERIOD);

    $display("coverage: %0d edges in OFF, %0d in WAKE, %0d in ACTIVE, %0d in ENTER, %0d in RETAIN",
             visits[OFF], visits[WAKE], visits[ACTIVE], visits[ENTER], visits[RETAIN]);
    $display("coverage: resets asserted in OFF %0d, WAKE %0d, ACTIVE %0d, ENTER %0d, RETAIN %0d",
             resets_in[OFF], resets_in[WAKE], resets_in[ACTIVE], resets_in[ENTER], resets_in[RETAIN]);
    $display("coverage: %0d returns from ENTER to ACTIVE, %0d edges in WAKE with SLEEP high, %0d clock stops",
             pulse_returns, wake_interrupts, clock_stops);
    $display("coverage: READY %0d edges after SLEEP falls from RETAIN, %0d after a reset in retention, %0d with SLEEP one edge early",
             wake_edges_plain, wake_edges_reset, wake_edges_early);
    $display("SUMMARY seed %0d wake_cycles %0d directed_cycles %0d random_cycles %0d mismatches %0d high_phase_moves %0d stimulus_errors %0d late_wakes %0d",
             start_seed, WAKE_CYCLES, directed_cycles, random_cycles, mismatches, high_phase_moves, stimulus_errors, late_wakes);
    $finish;
  end

endmodule
