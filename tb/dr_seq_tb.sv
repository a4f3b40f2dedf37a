// Self-checking testbench of the test sequencer against a rail that rings at each STEP edge.
`timescale 1ns/1ps

module dr_seq_tb;

  localparam int unsigned WINDOW = 100;
  localparam int unsigned STEP_CYCLES = 50;
  localparam real PERIOD = 2.0;
  localparam real HALF_PERIOD = 1.0;
  localparam real RING_PERIOD = 8.3;           // 120 MHz tank
  localparam int unsigned SATURATION = 15;
  localparam int QUIET = 60;                   // cycles after the last STEP edge, five decay times

  // Comparator decisions, benches/cmp_block.sp: decision_1mv_ns at ss_hot (0.837 ns) is the
  // slowest and decision_fast_ns at ff_hot (0.322 ns) the fastest. cmp1 decides behind one inv_2
  // (Liberty: CLK falling in 0.15 ns into 8 fF at ss_n40C_1v60, and in 0.05 ns into 3 fF at
  // ff_100C_1v95). The capture registers are dfxtp_1, whose setup is 0.36 ns at worst (data
  // falling, ss_n40C_1v60) and whose hold is negative, taken as zero.
  localparam real SLOW = 0.84;
  localparam real FAST = 0.32;
  localparam real INVERTER_SLOW = 0.16;
  localparam real INVERTER_FAST = 0.03;
  localparam real CAPTURE_SETUP = 0.36;
  localparam real CAPTURE_HOLD = 0.0;

  // CASES
  localparam int CASES = 31;
  localparam int COUNT_CASES = 15;             // the first ones in the list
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
    case_names[14] = "count_above_at_start";
    case_names[15] = "refused_test_low";
    case_names[16] = "refused_ready_low";
    case_names[17] = "withdrawn_before_ready";
    case_names[18] = "one_cycle_start";
    case_names[19] = "start_widths";
    case_names[20] = "step_held_after_done";
    case_names[21] = "test_falls_in_window";
    case_names[22] = "ready_falls_in_window";
    case_names[23] = "second_window";
    case_names[24] = "reset_released_start_high";
    case_names[25] = "reset_released_start_low";
    case_names[26] = "reset_in_window";
    case_names[27] = "slowest_decision_once";
    case_names[28] = "fastest_decision_once";
    case_names[29] = "window_edges";
    case_names[30] = "start_again_in_window";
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

  dr_seq #(.WINDOW(WINDOW), .STEP_CYCLES(STEP_CYCLES)) dut (
    .clk, .rst_n, .test, .start, .ready, .code, .cmp0, .cmp1, .step, .count, .done
  );

  // RAIL
  // Every STEP rise rings the rail with lead_crossings ring-backs above VTH, and every STEP fall
  // with release_crossings. Ring-back k sits above VTH for an interval centred ring_phase +
  // k * RING_PERIOD after the edge, and the interval narrows as the ring decays. A lone pulse,
  // 0.4 ns wide at lone_offset after a STEP rise, is seen by one comparator sample alone. Edges
  // more than 250 ns old are passed over.
  int  lead_crossings = 0, release_crossings = 0;
  real ring_phase = 4.5;
  real lone_offset = -1.0;
  bit  high_before_step = 1'b0;                // above VTH until 0.5 ns after the next STEP rise
  int  high_until_rise = 0;
  real step_rise_times [$];
  real step_fall_times [$];

  function automatic real ring_width(int k, int crossings);
    if (crossings < 2) return 3.0;
    return 3.0 - 1.4 * k / (crossings - 1);
  endfunction

  function automatic logic ring_above(real t, real origin, int crossings);
    real centre, half_width;
    for (int k = 0; k < crossings; k++) begin
      centre = origin + ring_phase + k * RING_PERIOD;
      half_width = ring_width(k, crossings) / 2.0;
      if (t >= centre - half_width && t < centre + half_width) return 1'b1;
    end
    return 1'b0;
  endfunction

  function automatic logic rail_above(real t);
    if (high_before_step) begin
      if (step_rise_times.size() <= high_until_rise) return 1'b1;
      if (t < step_rise_times[high_until_rise] + 0.5) return 1'b1;
    end
    for (int i = step_rise_times.size() - 1; i >= 0; i--) begin
      if (t - step_rise_times[i] > 250.0) break;
      if (ring_above(t, step_rise_times[i], lead_crossings)) return 1'b1;
      if (lone_offset >= 0.0 && t >= step_rise_times[i] + lone_offset - 0.2 &&
          t < step_rise_times[i] + lone_offset + 0.2) return 1'b1;
    end
    for (int i = step_fall_times.size() - 1; i >= 0; i--) begin
      if (t - step_fall_times[i] > 250.0) break;
      if (ring_above(t, step_fall_times[i], release_crossings)) return 1'b1;
    end
    return 1'b0;
  endfunction

  // Rising crossings in a stream of one sample every half period over the WINDOW cycles from the
  // edge that raised STEP, with the stream taken as high before its first sample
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
  // A decision that changes leaves the output unknown from the fastest decision time, less the
  // capture flop's hold, until its own decision time and the flop's setup have passed, so a
  // capture inside that time shows up as an X in COUNT. cmp1 compares the rail at CLK's falling
  // edge and decides behind the clock inverter.
  real  cmp0_delay = FAST, cmp1_delay = FAST + INVERTER_FAST;
  logic decision0 = 1'b0, decision1 = 1'b0;

  always @(posedge clk) begin : comparator_rise
    logic sample;
    sample = rail_above($realtime);
    if (sample !== decision0) begin
      decision0 = sample;
      cmp0 <= #(FAST - CAPTURE_HOLD) 1'bx;
      cmp0 <= #(cmp0_delay + CAPTURE_SETUP) sample;
    end
  end

  always @(negedge clk) begin : comparator_fall
    logic sample;
    sample = rail_above($realtime);
    if (sample !== decision1) begin
      decision1 = sample;
      cmp1 <= #(FAST + INVERTER_FAST - CAPTURE_HOLD) 1'bx;
      cmp1 <= #(cmp1_delay + CAPTURE_SETUP) sample;
    end
  end

  // OUTPUT EVENTS
  wire        step_on = (step != 4'd0);
  logic [3:0] step_rise_values [$];
  int         done_rises = 0, done_falls = 0;
  real        done_rise_time = 0.0, done_fall_time = 0.0;

  always @(step_on) begin
    if (step_on === 1'b1) begin
      step_rise_times.push_back($realtime);
      step_rise_values.push_back(step);
    end else if (step_on === 1'b0 && step_rise_times.size() > step_fall_times.size()) begin
      step_fall_times.push_back($realtime);
    end
  end

  always @(done) begin
    if (done === 1'b1) begin
      done_rises++;
      done_rise_time = $realtime;
    end else if (done === 1'b0 && done_rises > done_falls) begin
      done_falls++;
      done_fall_time = $realtime;
    end
  end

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

  task automatic drive_test(input logic level);
    @(negedge clk);
    #0.3 test = level;
  endtask

  task automatic drive_ready(input logic level);
    @(negedge clk);
    #0.3 ready = level;
  endtask

  // A START pulse of the given width, left to end on its own
  task automatic pulse_start(input real width);
    @(negedge clk);
    #0.3 start = 1'b1;
    fork
      begin
        #(width) start = 1'b0;
      end
    join_none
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

  task automatic set_rail(input int lead, input int at_release, input real phase);
    lead_crossings = lead;
    release_crossings = at_release;
    ring_phase = phase;
    lone_offset = -1.0;
    high_before_step = 1'b0;
  endtask

  task automatic set_decisions(input bit slow);
    cmp0_delay = slow ? SLOW : FAST;
    cmp1_delay = slow ? SLOW + INVERTER_SLOW : FAST + INVERTER_FAST;
  endtask

  // Checks a finished window against the rail: one STEP of CODE for STEP_CYCLES cycles from the
  // edge that raised it, DONE a full window later, and COUNT as the reference stream gives it.
  // The STEP edges counted are those since steps_before and falls_before, up to DONE.
  task automatic check_window(input logic [3:0] window_code, input int planted,
                              input int steps_before, input int falls_before);
    int  rises, falls, reference, expected;
    real rise_time, length;

    rises = 0;
    for (int i = steps_before; i < step_rise_times.size(); i++)
      if (step_rise_times[i] < done_rise_time) rises++;
    falls = 0;
    for (int i = falls_before; i < step_fall_times.size(); i++)
      if (step_fall_times[i] < done_rise_time) falls++;
    if (rises != 1) begin
      add_miss($sformatf("STEP rose %0d times in the window", rises));
      return;
    end
    rise_time = step_rise_times[steps_before];
    if (step_rise_values[steps_before] !== window_code)
      add_miss($sformatf("STEP %b, CODE %b", step_rise_values[steps_before], window_code));
    if (falls != 1) begin
      add_miss($sformatf("STEP fell %0d times in the window", falls));
    end else begin
      length = step_fall_times[falls_before] - rise_time;
      if (length < STEP_CYCLES * PERIOD - 0.01 || length > STEP_CYCLES * PERIOD + 0.01)
        add_miss($sformatf("STEP on for %0.1f ns", length));
    end
    length = done_rise_time - rise_time;
    if (length < WINDOW * PERIOD || length > (WINDOW + 6) * PERIOD)
      add_miss($sformatf("DONE %0.1f ns after STEP", length));
    reference = reference_count(rise_time);
    if (reference != planted)
      add_miss($sformatf("stimulus gives %0d crossings, %0d planted", reference, planted));
    expected = (reference > SATURATION) ? SATURATION : reference;
    if (count !== expected) add_miss($sformatf("COUNT %b, expected %0d", count, expected));
  endtask

  // Runs one window from a START pulse of the given width and waits out the ring
  task automatic run_window(input logic [3:0] window_code, input int planted, input real width);
    int   steps_before, falls_before, dones_before, done_falls_before;
    bit   seen;
    logic done_before;

    code = window_code;
    steps_before = step_rise_times.size();
    falls_before = step_fall_times.size();
    dones_before = done_rises;
    done_falls_before = done_falls;
    done_before = done;
    pulse_start(width);
    wait_done(dones_before, WINDOW + 20, seen);

    if (!seen) begin
      add_miss($sformatf("no DONE within %0d cycles of START", WINDOW + 20));
    end else begin
      if (done_before === 1'b1 && (done_falls == done_falls_before ||
          step_rise_times.size() == steps_before || done_fall_time > step_rise_times[steps_before]))
        add_miss("DONE did not fall at the START edge");
      check_window(window_code, planted, steps_before, falls_before);
    end
    cycles(QUIET);
    if (step !== 4'd0) add_miss($sformatf("STEP %b after the window with START low", step));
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

  // Waits the given cycles and counts the STEP and DONE rises in them
  task automatic watch(input int n, output int steps, output int dones);
    int steps_before, dones_before;
    steps_before = step_rise_times.size();
    dones_before = done_rises;
    cycles(n);
    steps = step_rise_times.size() - steps_before;
    dones = done_rises - dones_before;
  endtask

  // COUNT CASES
  // The crossings are split between the step's leading ring and its release's ring.
  task automatic case_count(input string name, input int crossings, input bit slow);
    int lead;
    lead = (crossings + 1) / 2;
    set_rail(lead, crossings - lead, 4.2 + 0.11 * crossings + (slow ? 0.5 : 0.0));
    set_decisions(slow);
    run_window(4'hf, crossings, 10.0);
    report(name);
  endtask

  // The rail stays above VTH from before the launch until just after the edge that raises STEP,
  // so the window's first sample is high: that is not a crossing, and only the rings count.
  task automatic case_above_at_start();
    set_rail(1, 1, 4.7);
    set_decisions(1'b1);
    high_before_step = 1'b1;
    high_until_rise = step_rise_times.size();
    cycles(4);
    run_window(4'hf, 2, 10.0);
    high_before_step = 1'b0;
    report("count_above_at_start");
  endtask

  // START REFUSED
  // A window runs first, so DONE is high with its count. START then rises with TEST or READY
  // low: DONE and COUNT clear and nothing fires until TEST or READY rises with START still high,
  // which launches the window.
  task automatic case_refused(input string name, input bit drop_test);
    int  steps, dones, steps_before, falls_before, dones_before;
    bit  seen;

    set_rail(2, 1, 4.8);
    set_decisions(1'b0);
    miss_context = "window before: ";
    run_window(4'hf, 3, 10.0);
    miss_context = "";
    if (count === 4'd0) add_miss("the window before left COUNT 0");

    if (drop_test) drive_test(1'b0); else drive_ready(1'b0);
    cycles(4);
    code = 4'b1001;
    drive_start(1'b1);
    watch(10, steps, dones);
    if (done !== 1'b0 || count !== 4'd0)
      add_miss($sformatf("DONE %b COUNT %b after the refused START edge", done, count));
    watch(WINDOW + 20, steps, dones);
    if (steps != 0 || step !== 4'd0)
      add_miss($sformatf("STEP rose %0d times while refused", steps));
    if (dones != 0 || done !== 1'b0) add_miss("DONE rose while refused");

    steps_before = step_rise_times.size();
    falls_before = step_fall_times.size();
    dones_before = done_rises;
    if (drop_test) drive_test(1'b1); else drive_ready(1'b1);
    wait_done(dones_before, WINDOW + 20, seen);
    miss_context = "after the release: ";
    if (!seen) add_miss("no DONE");
    else check_window(4'b1001, 3, steps_before, falls_before);
    miss_context = "";
    drive_start(1'b0);
    cycles(QUIET);
    report(name);
  endtask

  // START WITHDRAWN
  // START rises and falls while READY is low, and READY rises later: no window may start.
  task automatic case_withdrawn();
    int steps, dones;
    set_rail(2, 1, 4.8);
    code = 4'hf;
    drive_ready(1'b0);
    cycles(4);
    drive_start(1'b1);
    cycles(20);
    drive_start(1'b0);
    cycles(10);
    drive_ready(1'b1);
    watch(WINDOW + 20, steps, dones);
    if (steps != 0) add_miss($sformatf("STEP rose %0d times", steps));
    if (dones != 0) add_miss("DONE rose");
    if (done !== 1'b0) add_miss($sformatf("DONE %b after the withdrawn START", done));
    report("withdrawn_before_ready");
  endtask

  // START WIDTH
  // START lasts one period, which one rising edge samples: the step and window run in full.
  task automatic case_one_cycle_start();
    set_rail(3, 2, 4.6);
    set_decisions(1'b1);
    run_window(4'b1100, 5, PERIOD);
    report("one_cycle_start");
  endtask

  // The same rail under START pulses of 1 to 40 ns gives the same count each time.
  task automatic case_start_widths();
    real widths [6];
    int  first;
    widths = '{1.0, 2.0, 5.0, 10.0, 20.0, 40.0};
    set_rail(3, 2, 5.3);
    set_decisions(1'b0);
    first = -1;
    foreach (widths[i]) begin
      miss_context = $sformatf("START %0.0f ns: ", widths[i]);
      run_window(4'hf, 5, widths[i]);
      if (first < 0) first = count;
      else if (count != first) add_miss($sformatf("COUNT %0d against %0d", count, first));
    end
    miss_context = "";
    report("start_widths");
  endtask

  // STEP HELD AFTER DONE
  // START stays high through the window: after DONE, STEP holds the launched CODE (CODE itself
  // has changed since) until START falls, and DONE and COUNT stay readable after that.
  task automatic case_step_held();
    int         steps_before, falls_before, dones_before, wrong, late;
    bit         seen;
    logic [3:0] count_read;

    set_rail(1, 1, 5.1);
    set_decisions(1'b1);
    code = 4'b0110;
    steps_before = step_rise_times.size();
    falls_before = step_fall_times.size();
    dones_before = done_rises;
    drive_start(1'b1);
    cycles(8);
    code = 4'b0001;
    wait_done(dones_before, WINDOW + 20, seen);
    if (!seen) begin
      add_miss("no DONE");
    end else begin
      check_window(4'b0110, 2, steps_before, falls_before);
      count_read = count;
      cycles(2);
      wrong = 0;
      for (int i = 0; i < 40; i++) begin
        @(negedge clk);
        if (step !== 4'b0110) wrong++;
      end
      if (wrong > 0)
        add_miss($sformatf("STEP not the launched CODE in %0d of 40 cycles after DONE", wrong));

      drive_start(1'b0);
      late = 0;
      for (int i = 1; i <= 20; i++) begin
        @(negedge clk);
        if (i > 4 && step !== 4'd0) late++;
      end
      if (late > 0) add_miss($sformatf("STEP on in %0d of cycles 5 to 20 after START fell", late));
      cycles(QUIET);
      if (done !== 1'b1 || count !== count_read)
        add_miss($sformatf("DONE %b COUNT %0d after START fell, COUNT %0d at DONE", done, count,
                           count_read));
    end
    report("step_held_after_done");
  endtask

  // TEST OR READY FALLS IN A WINDOW
  // The window ends, with STEP low within five edges of the pin's fall and no DONE.
  task automatic case_falls_in_window(input string name, input bit drop_test);
    int  steps_before, steps, dones, late;
    real dropped;

    set_rail(2, 2, 4.9);
    set_decisions(1'b0);
    code = 4'hf;
    steps_before = step_rise_times.size();
    pulse_start(10.0);
    cycles(30);
    if (step_rise_times.size() != steps_before + 1 || step !== 4'hf)
      add_miss("STEP was not on 30 cycles into the window");
    if (drop_test) drive_test(1'b0); else drive_ready(1'b0);
    dropped = $realtime;
    late = 0;
    for (int i = 1; i <= 10; i++) begin
      @(negedge clk);
      if (i > 4 && step !== 4'd0) late++;
    end
    if (late > 0) add_miss($sformatf("STEP on in %0d of cycles 5 to 10 after the fall", late));
    watch(WINDOW + 20, steps, dones);
    if (steps != 0) add_miss($sformatf("STEP rose %0d times after the fall", steps));
    if (dones != 0 || done !== 1'b0) add_miss("DONE rose");
    if (drop_test) drive_test(1'b1); else drive_ready(1'b1);
    cycles(QUIET);
    report(name);
  endtask

  // SECOND WINDOW
  // A second START edge after a finished window runs a fresh window with its own CODE and count.
  task automatic case_second_window();
    set_rail(3, 2, 4.6);
    set_decisions(1'b0);
    miss_context = "first window: ";
    run_window(4'hf, 5, 10.0);
    miss_context = "";
    set_rail(1, 1, 5.7);
    set_decisions(1'b1);
    run_window(4'b0110, 2, 10.0);
    report("second_window");
  endtask

  // RESET
  // A reset released with START high launches nothing; the next START edge runs a window.
  task automatic case_reset_start_high();
    int steps, dones;
    set_rail(2, 1, 4.8);
    set_decisions(1'b0);
    code = 4'hf;
    @(negedge clk);
    #0.4 rst_n = 1'b0;
    cycles(3);
    drive_start(1'b1);
    cycles(3);
    @(negedge clk);
    #0.4 rst_n = 1'b1;
    watch(WINDOW + 20, steps, dones);
    if (steps != 0 || step !== 4'd0)
      add_miss($sformatf("STEP rose %0d times with START held", steps));
    if (dones != 0 || done !== 1'b0) add_miss("DONE rose with START held");
    drive_start(1'b0);
    cycles(10);
    miss_context = "next START edge: ";
    run_window(4'hf, 3, 10.0);
    report("reset_released_start_high");
  endtask

  task automatic case_reset_start_low();
    int steps, dones;
    set_rail(2, 2, 5.0);
    set_decisions(1'b1);
    reset_pulse(3);
    watch(10, steps, dones);
    if (steps != 0 || dones != 0) add_miss("STEP or DONE rose after the reset with START low");
    run_window(4'b1010, 4, 10.0);
    report("reset_released_start_low");
  endtask

  // A reset in a window clears every output at once, and nothing follows its release.
  task automatic case_reset_in_window();
    int steps, dones;
    set_rail(3, 1, 4.8);
    set_decisions(1'b0);
    code = 4'hf;
    pulse_start(10.0);
    cycles(30);
    if (step !== 4'hf) add_miss("STEP was not on before the reset");
    reset_pulse(5);
    watch(WINDOW + 20, steps, dones);
    if (steps != 0) add_miss($sformatf("STEP rose %0d times after the reset", steps));
    if (dones != 0 || done !== 1'b0 || count !== 4'd0)
      add_miss($sformatf("DONE %b COUNT %b after the reset", done, count));
    cycles(QUIET);
    report("reset_in_window");
  endtask

  // DECISION TIME
  // One sample alone sees the rail above VTH, first cmp0's and then cmp1's, with the slowest or
  // the fastest decision: each window counts it once.
  task automatic case_decision(input string name, input bit slow);
    set_rail(0, 0, 4.5);
    set_decisions(slow);
    lone_offset = 40.0 * PERIOD;
    miss_context = "cmp0 sample: ";
    run_window(4'hf, 1, 10.0);
    lone_offset = 40.0 * PERIOD + HALF_PERIOD;
    miss_context = "cmp1 sample: ";
    run_window(4'hf, 1, 10.0);
    lone_offset = -1.0;
    report(name);
  endtask

  // WINDOW EDGES
  // The first counted sample is cmp0's at the edge that raises STEP, which sees the rail before
  // the step, and the last is cmp1's 199 ns later. A lone pulse at cmp1's first sample and one
  // at cmp1's last sample are counted, and one at cmp0's sample just after the window is not.
  task automatic case_window_edges();
    real offsets [3];
    int  planted [3];
    offsets = '{HALF_PERIOD, (2 * WINDOW - 1) * HALF_PERIOD, 2 * WINDOW * HALF_PERIOD};
    planted = '{1, 1, 0};
    set_rail(0, 0, 4.5);
    set_decisions(1'b1);
    foreach (offsets[i]) begin
      lone_offset = offsets[i];
      miss_context = $sformatf("pulse %0.0f ns after STEP: ", offsets[i]);
      run_window(4'hf, planted[i], 10.0);
    end
    lone_offset = -1.0;
    miss_context = "";
    report("window_edges");
  endtask

  // START AGAIN IN A WINDOW
  // A second START edge 80 ns into a window is no request: the window runs out with its own
  // STEP and count, and no second window follows.
  task automatic case_start_again();
    int steps_before, falls_before, dones_before, steps, dones;
    bit seen;
    set_rail(2, 1, 4.9);
    set_decisions(1'b0);
    code = 4'b0101;
    steps_before = step_rise_times.size();
    falls_before = step_fall_times.size();
    dones_before = done_rises;
    pulse_start(10.0);
    cycles(40);
    pulse_start(10.0);
    wait_done(dones_before, WINDOW + 20, seen);
    if (!seen) add_miss("no DONE");
    else check_window(4'b0101, 3, steps_before, falls_before);
    watch(WINDOW + 20, steps, dones);
    if (steps != 0 || dones != 0)
      add_miss($sformatf("%0d more STEP rises and %0d more DONE rises", steps, dones));
    cycles(QUIET);
    report("start_again_in_window");
  endtask

  // SEQUENCE
  initial begin : sequence_of_cases
    int missing;
    cycles(10);
    rst_n = 1'b1;
    test = 1'b1;
    ready = 1'b1;
    cycles(10);

    case_count("count_0_fast", 0, 1'b0);
    case_count("count_0_slow", 0, 1'b1);
    case_count("count_1_fast", 1, 1'b0);
    case_count("count_1_slow", 1, 1'b1);
    case_count("count_2_fast", 2, 1'b0);
    case_count("count_2_slow", 2, 1'b1);
    case_count("count_3_fast", 3, 1'b0);
    case_count("count_3_slow", 3, 1'b1);
    case_count("count_5_fast", 5, 1'b0);
    case_count("count_5_slow", 5, 1'b1);
    case_count("count_8_fast", 8, 1'b0);
    case_count("count_8_slow", 8, 1'b1);
    case_count("saturate_20_fast", 20, 1'b0);
    case_count("saturate_20_slow", 20, 1'b1);
    case_above_at_start();

    case_refused("refused_test_low", 1'b1);
    case_refused("refused_ready_low", 1'b0);
    case_withdrawn();
    case_one_cycle_start();
    case_start_widths();
    case_step_held();
    case_falls_in_window("test_falls_in_window", 1'b1);
    case_falls_in_window("ready_falls_in_window", 1'b0);
    case_second_window();
    case_reset_start_high();
    case_reset_start_low();
    case_reset_in_window();
    case_decision("slowest_decision_once", 1'b1);
    case_decision("fastest_decision_once", 1'b0);
    case_window_edges();
    case_start_again();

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
    #200000;
    $fatal(1, "bench still running at 200 us");
  end

endmodule
