// Self-checking testbench of the test sequencer against a ringing rail and two comparator models.
`timescale 1ns/1ps

module dr_seq_tb;

  localparam int unsigned WINDOW = 100;
  localparam real HALF_PERIOD = 1.0;
  localparam real RING_PERIOD = 8.3;           // 120 MHz tank
  localparam int unsigned SATURATION = 15;

  // Comparator decision at 5 mV overdrive, benches/cmp_block.sp at ff_hot (fast) and ss_hot (slow)
  localparam real FAST = 0.41;
  localparam real SLOW = 0.77;

  // CASES
  localparam int CASES = 22;
  localparam int COUNT_CASES = 14;             // the first ones in the list
  string case_names [0:CASES-1];
  bit    case_ran [0:CASES-1];

  // Icarus 12 cannot initialise an array of strings in its declaration
  initial begin : case_list
    case_names[0] = "count_0_fast";
    case_names[1] = "count_0_slow";
    case_names[2] = "count_1_fast";
    case_names[3] = "count_1_slow";
    case_names[4] = "count_2_fast";
    case_names[5] = "count_2_slow";
    case_names[6] = "count_3_fast";
    case_names[7] = "count_3_slow";
    case_names[8] = "count_5_fast";
    case_names[9] = "count_5_slow";
    case_names[10] = "count_8_fast";
    case_names[11] = "count_8_slow";
    case_names[12] = "saturate_20_fast";
    case_names[13] = "saturate_20_slow";
    case_names[14] = "no_test_no_fire";
    case_names[15] = "no_test_stale_result";
    case_names[16] = "no_ready_no_fire";
    case_names[17] = "no_ready_stale_result";
    case_names[18] = "step_follows_start";
    case_names[19] = "second_window";
    case_names[20] = "reset_after_release";
    case_names[21] = "reset_with_start_held";
  end

  int failures = 0;
  int count_failures = 0;

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test = 1'b0, start = 1'b0, ready = 1'b0;
  logic [3:0] code = 4'd0;
  logic       cmp0 = 1'b0, cmp1 = 1'b0;
  logic [3:0] step, count;
  logic       done;

  always #(HALF_PERIOD) clk = ~clk;

  dr_seq #(.WINDOW(WINDOW)) dut (
    .clk, .rst_n, .test, .start, .ready, .code, .cmp0, .cmp1, .step, .count, .done
  );

  // RAIL
  // Each STEP rise rings the rail. Ring-back k sits above VTH for an interval centred
  // ring_phase + k * RING_PERIOD after the step, and the interval narrows as the ring decays.
  int  ring_crossings = 0;
  real ring_phase = 4.5;
  real ring_start = -1.0;

  function automatic real ring_width(int k);
    if (ring_crossings < 2) return 3.0;
    return 3.0 - 1.4 * k / (ring_crossings - 1);
  endfunction

  function automatic logic rail_above(real t);
    real centre;
    if (ring_start < 0.0) return 1'b0;
    for (int k = 0; k < ring_crossings; k++) begin
      centre = ring_start + ring_phase + k * RING_PERIOD;
      if (t >= centre - ring_width(k) / 2.0 && t < centre + ring_width(k) / 2.0) return 1'b1;
    end
    return 1'b0;
  endfunction

  // Rising crossings in a stream of one sample every half period over the WINDOW cycles from the
  // step, with the stream taken as high before its first sample
  function automatic int reference_count(real origin);
    int   total;
    logic previous, sample;
    total = 0;
    previous = 1'b1;
    for (int i = 0; i < 2 * WINDOW; i++) begin
      sample = rail_above(origin + i * HALF_PERIOD);
      if (sample && !previous) total++;
      previous = sample;
    end
    return total;
  endfunction

  // COMPARATORS
  // A decision that changes leaves the output unknown from the deciding edge until the decision
  // time has passed, so a capture inside that time shows up as an X in COUNT.
  real  cmp0_delay = FAST, cmp1_delay = FAST;
  logic decision0 = 1'b0, decision1 = 1'b0;

  always @(posedge clk) begin : comparator_rise
    logic sample;
    sample = rail_above($realtime);
    if (sample !== decision0) begin
      decision0 = sample;
      cmp0 <= 1'bx;
      cmp0 <= #(cmp0_delay) sample;
    end
  end

  always @(negedge clk) begin : comparator_fall
    logic sample;
    sample = rail_above($realtime);
    if (sample !== decision1) begin
      decision1 = sample;
      cmp1 <= 1'bx;
      cmp1 <= #(cmp1_delay) sample;
    end
  end

  // OUTPUT EVENTS
  wire step_on = (step != 4'd0);
  int  step_rises = 0, done_rises = 0, done_falls = 0;
  real step_rise_time = 0.0, done_rise_time = 0.0;

  always @(posedge step_on) begin
    step_rises++;
    step_rise_time = $realtime;
    ring_start = $realtime;
  end

  always @(posedge done) begin
    done_rises++;
    done_rise_time = $realtime;
  end

  always @(negedge done) done_falls++;

  // HELPERS
  // START, TEST and READY come from the tester with no relation to CLK; they change 0.3 ns after
  // a falling edge to keep clear of the synchronisers' edge.
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic drive_start(input logic level);
    @(negedge clk);
    #0.3 start = level;
  endtask

  task automatic wait_done(input int rises_before, input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge clk);
      if (done_rises > rises_before) seen = 1'b1;
    end
  endtask

  // Misses of the running case, prefixed with the part of the case that saw them
  string miss = "";
  string miss_context = "";

  task automatic add_miss(input string what);
    if (miss.len() == 0) miss = {miss_context, what};
    else miss = {miss, "; ", miss_context, what};
  endtask

  task automatic report(input string name);
    int index;
    index = -1;
    for (int i = 0; i < CASES; i++) if (case_names[i] == name) index = i;
    if (index < 0) $fatal(1, "case %s is not in the case list", name);
    if (case_ran[index]) $fatal(1, "case %s ran twice", name);
    case_ran[index] = 1'b1;
    if (miss.len() == 0) begin
      $display("case %s: pass", name);
    end else begin
      $display("case %s: MISS (%s)", name, miss);
      failures++;
      if (index < COUNT_CASES) count_failures++;
    end
    miss = "";
    miss_context = "";
  endtask

  task automatic set_ring(input int crossings, input real phase, input real delay);
    ring_crossings = crossings;
    ring_phase = phase;
    cmp0_delay = delay;
    cmp1_delay = delay;
  endtask

  // Runs one window with START held until DONE, checks its STEP, length and COUNT against the
  // reference count, and releases START
  task automatic run_window(input logic [3:0] window_code, input int planted);
    int   steps_before, dones_before, falls_before, reference, expected;
    bit   seen;
    logic done_before;
    real  length;

    code = window_code;
    steps_before = step_rises;
    dones_before = done_rises;
    falls_before = done_falls;
    done_before = done;
    drive_start(1'b1);
    wait_done(dones_before, WINDOW + 20, seen);

    if (!seen) begin
      add_miss($sformatf("no DONE within %0d cycles of START", WINDOW + 20));
    end else begin
      if (step_rises != steps_before + 1)
        add_miss($sformatf("STEP rose %0d times", step_rises - steps_before));
      if (done_before !== 1'b0 && done_falls == falls_before)
        add_miss("DONE did not fall at the launch");
      if (step !== window_code)
        add_miss($sformatf("STEP %b with START held, CODE %b", step, window_code));
      length = done_rise_time - step_rise_time;
      if (length < WINDOW * 2.0 * HALF_PERIOD || length > (WINDOW + 4) * 2.0 * HALF_PERIOD)
        add_miss($sformatf("DONE %0.1f ns after STEP", length));
      reference = reference_count(ring_start);
      if (reference != planted)
        add_miss($sformatf("stimulus gives %0d crossings, %0d planted", reference, planted));
      expected = (reference > SATURATION) ? SATURATION : reference;
      if (count !== expected)
        add_miss($sformatf("COUNT %b, expected %0d", count, expected));
    end

    drive_start(1'b0);
    cycles(4);
    if (step !== 4'd0) add_miss($sformatf("STEP %b 4 cycles after START fell", step));
    cycles(20);
  endtask

  task automatic reset_pulse(input int low_cycles);
    @(negedge clk);
    #0.4 rst_n = 1'b0;
    #0.2;
    if (step !== 4'd0 || count !== 4'd0 || done !== 1'b0)
      add_miss($sformatf("in reset STEP %b COUNT %b DONE %b", step, count, done));
    cycles(low_cycles);
    @(negedge clk);
    #0.4 rst_n = 1'b1;
  endtask

  // COUNT CASES
  task automatic case_count(input string name, input int crossings, input real delay);
    set_ring(crossings, 4.2 + 0.11 * crossings + (delay > FAST ? 0.5 : 0.0), delay);
    run_window(4'hf, crossings);
    report(name);
  endtask

  // START REFUSED
  // START rises with TEST or READY low and is held for longer than a window. Nothing may fire,
  // and no window may end.
  task automatic case_no_fire(input string name, input bit drop_test);
    int steps_before, dones_before;
    set_ring(3, 4.8, FAST);
    code = 4'hf;
    if (drop_test) test = 1'b0; else ready = 1'b0;
    cycles(4);

    steps_before = step_rises;
    dones_before = done_rises;
    drive_start(1'b1);
    cycles(WINDOW + 20);
    drive_start(1'b0);
    cycles(4);
    test = 1'b1;
    ready = 1'b1;
    cycles(20);

    if (step_rises != steps_before)
      add_miss($sformatf("STEP rose %0d times", step_rises - steps_before));
    if (done_rises != dones_before) add_miss("a window ended with DONE");
    report(name);
  endtask

  // A window runs first, so DONE is high with its count, then START rises with TEST or READY
  // low. Once a window's time has passed, DONE must not stand for a result of this START.
  task automatic case_stale_result(input string name, input bit drop_test);
    set_ring(3, 4.8, FAST);
    miss_context = "window before: ";
    run_window(4'hf, 3);
    miss_context = "";

    if (drop_test) test = 1'b0; else ready = 1'b0;
    cycles(4);
    drive_start(1'b1);
    cycles(WINDOW + 20);
    if (done === 1'b1)
      add_miss($sformatf("DONE still high with COUNT %0d from the window before", count));
    else if (done !== 1'b0)
      add_miss($sformatf("DONE %b", done));
    drive_start(1'b0);
    cycles(4);
    test = 1'b1;
    ready = 1'b1;
    cycles(20);
    report(name);
  endtask

  // START HELD AND RELEASED
  // START is held for 30 cycles, inside the window: STEP equals CODE until START falls, falls
  // within the synchroniser's delay, and the window still ends with DONE.
  task automatic case_step_follows_start();
    int steps_before, dones_before, held, wrong, late;
    bit seen;
    set_ring(2, 5.1, SLOW);
    code = 4'b1010;
    steps_before = step_rises;
    dones_before = done_rises;
    drive_start(1'b1);

    held = 0;
    wrong = 0;
    for (int i = 0; i < 30; i++) begin
      @(negedge clk);
      if (step_rises > steps_before) begin
        held++;
        if (step !== code) wrong++;
      end
    end
    if (step_rises != steps_before + 1)
      add_miss($sformatf("STEP rose %0d times", step_rises - steps_before));
    if (held < 24) add_miss($sformatf("STEP on for %0d of 30 cycles with START held", held));
    if (wrong > 0) add_miss($sformatf("STEP unlike CODE in %0d cycles", wrong));

    drive_start(1'b0);
    late = 0;
    for (int i = 1; i <= 10; i++) begin
      @(negedge clk);
      if (i > 4 && step !== 4'd0) late++;
    end
    if (late > 0) add_miss($sformatf("STEP on in %0d of cycles 5 to 10 after START fell", late));

    wait_done(dones_before, WINDOW + 20, seen);
    if (!seen) add_miss("no DONE after START fell");
    if (step_rises != steps_before + 1) add_miss("STEP fired again after START fell");
    cycles(20);
    report("step_follows_start");
  endtask

  // A second START edge after a finished window runs a fresh window with its own CODE and count
  task automatic case_second_window();
    set_ring(5, 4.6, FAST);
    miss_context = "first window: ";
    run_window(4'hf, 5);
    miss_context = "";
    set_ring(2, 5.7, SLOW);
    run_window(4'b0110, 2);
    report("second_window");
  endtask

  // RESET IN A WINDOW
  task automatic case_reset_after_release();
    int steps_before, dones_before;
    set_ring(3, 4.8, FAST);
    code = 4'hf;
    steps_before = step_rises;
    drive_start(1'b1);
    cycles(10);
    drive_start(1'b0);
    cycles(40);
    if (step_rises != steps_before + 1) add_miss("STEP did not fire before the reset");

    steps_before = step_rises;
    dones_before = done_rises;
    reset_pulse(5);
    cycles(WINDOW + 20);
    if (step_rises != steps_before)
      add_miss($sformatf("STEP rose %0d times after reset", step_rises - steps_before));
    if (done_rises != dones_before) add_miss("DONE rose after reset");
    if (count !== 4'd0 || done !== 1'b0)
      add_miss($sformatf("COUNT %b DONE %b after reset", count, done));
    report("reset_after_release");
  endtask

  // START is still held when the reset is released: only a new START edge may fire
  task automatic case_reset_with_start_held();
    int  steps_before, dones_before;
    real released;
    set_ring(3, 4.8, FAST);
    code = 4'hf;
    steps_before = step_rises;
    drive_start(1'b1);
    cycles(50);
    if (step_rises != steps_before + 1) add_miss("STEP did not fire before the reset");

    steps_before = step_rises;
    dones_before = done_rises;
    reset_pulse(5);
    released = $realtime;
    cycles(WINDOW + 20);
    if (step_rises != steps_before)
      add_miss($sformatf("STEP fired %0.1f ns after the reset was released with START held",
                         step_rise_time - released));
    if (done_rises != dones_before) add_miss("a window ended with DONE after the reset");
    drive_start(1'b0);
    cycles(20);

    set_ring(3, 5.2, SLOW);
    miss_context = "new START edge: ";
    run_window(4'hf, 3);
    report("reset_with_start_held");
  endtask

  // SEQUENCE
  initial begin : sequence_of_cases
    int missing;
    cycles(10);
    rst_n = 1'b1;
    test = 1'b1;
    ready = 1'b1;
    cycles(10);

    case_count("count_0_fast", 0, FAST);
    case_count("count_0_slow", 0, SLOW);
    case_count("count_1_fast", 1, FAST);
    case_count("count_1_slow", 1, SLOW);
    case_count("count_2_fast", 2, FAST);
    case_count("count_2_slow", 2, SLOW);
    case_count("count_3_fast", 3, FAST);
    case_count("count_3_slow", 3, SLOW);
    case_count("count_5_fast", 5, FAST);
    case_count("count_5_slow", 5, SLOW);
    case_count("count_8_fast", 8, FAST);
    case_count("count_8_slow", 8, SLOW);
    case_count("saturate_20_fast", 20, FAST);
    case_count("saturate_20_slow", 20, SLOW);

    case_no_fire("no_test_no_fire", 1'b1);
    case_stale_result("no_test_stale_result", 1'b1);
    case_no_fire("no_ready_no_fire", 1'b0);
    case_stale_result("no_ready_stale_result", 1'b0);

    case_step_follows_start();
    case_second_window();
    case_reset_after_release();
    case_reset_with_start_held();

    // Every case must have reported; one that did not counts as a failure and fails the run
    missing = 0;
    for (int i = 0; i < CASES; i++) begin
      if (!case_ran[i]) begin
        $display("case %s: MISS (did not run)", case_names[i]);
        missing++;
        failures++;
        if (i < COUNT_CASES) count_failures++;
      end
    end
    $display("failures = %0d", failures);
    $display("count_failures = %0d", count_failures);
    if (missing > 0) $fatal(1, "%0d cases did not run", missing);
    $finish;
  end

  // Bound in simulated time, so a wait that never ends fails the run instead of hanging it
  initial begin : watchdog
    #100000;
    $fatal(1, "bench still running at 100 us");
  end

endmodule
