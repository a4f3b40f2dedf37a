// Test sequencer: fires a step of fixed length and counts the rail's rising threshold crossings.
module dr_seq #(
  parameter int unsigned WINDOW = 100,         // cycles of CLK in one count window, 5 to 126
  parameter int unsigned STEP_CYCLES = 50      // cycles of CLK that STEP is on, 4 to WINDOW - 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       start,
  input  logic       ready,
  input  logic [3:0] code,
  input  logic       cmp0,                     // decided on the rising edge of clk
  input  logic       cmp1,                     // decided on the falling edge of clk
  output logic [3:0] step,
  output logic [3:0] count,
  output logic       done
);

  // At ss_n40C_1v60 a register takes 0.8 ns from clock to Q and 0.35 ns of setup, which leaves
  // about two inverting gates in a 2 ns cycle. Every register here has at most that in front of
  // it, and the registers that need no reset have none, because those are the faster cells.

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  wire        reset_n = reset_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  // INPUT SYNCHRONISERS
  // START's two stages and its edge register read as START high after a reset, so a reset
  // released with START high sees no rising edge. They hold START inverted, because then they
  // reset to zero, and the library's set flops are slow.
  logic [1:0] start_low_sync, test_sync, ready_sync;
  logic       start_was_low;
  logic       quiet;                           // idle in the cycle before
  logic       rose;                            // START rose while idle
  logic       refused;                         // TEST or READY low

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start_low_sync <= 2'b00;
      start_was_low  <= 1'b0;
      test_sync      <= 2'b00;
      ready_sync     <= 2'b00;
      rose           <= 1'b0;
      refused        <= 1'b0;
    end else begin
      start_low_sync <= {start_low_sync[0], !start};
      start_was_low  <= start_low_sync[1];
      test_sync      <= {test_sync[0], test};
      ready_sync     <= {ready_sync[0], ready};
      rose           <= !start_low_sync[1] && start_was_low && quiet;
      refused        <= !(test_sync[1] && ready_sync[1]);
    end
  end

  wire start_low = start_low_sync[1];

  // COMPARATOR CAPTURE
  // Each output is captured on the next edge of the kind that decided it, a whole period after
  // its decision, because the comparator's SR latch holds the decision until then. A capture half
  // a period later misses a slow decision near the threshold.
  // cmp1's sample passes a latch, open while CLK is high, on its way into the rising domain. A
  // register there in place of the latch would leave half a period for a clock-to-Q and a setup,
  // which at ss_n40C_1v60 take 1.1 ns. cmp0's sample waits a cycle beside it.
  logic sample_rise;                           // cmp0, compared one period earlier
  logic sample_fall;                           // cmp1, compared one period earlier
  logic rise_waiting, fall_latched;
  logic pair_rise, pair_fall;                  // one period's two samples, in order

  always_ff @(posedge clk) sample_rise <= cmp0;
  always_ff @(negedge clk) sample_fall <= cmp1;

  // The latch assigns with <= so that in simulation, as in the gates, the register that reads it
  // on the edge that opens it still takes the value from before that edge.
  /* verilator lint_off COMBDLY */
  always_latch begin
    if (clk) fall_latched <= sample_fall;
  end
  /* verilator lint_on COMBDLY */

  always_ff @(posedge clk) begin
    rise_waiting <= sample_rise;
    pair_rise    <= rise_waiting;
    pair_fall    <= fall_latched;
  end

  // WINDOW COUNTER
  // A 7-bit LFSR (x^7 + x^6 + 1, XNOR feedback, so that it starts from zero) steps once a cycle
  // while the window is open and rests at zero otherwise. Each flag that ends the step or the
  // window is matched in three parts against the state two cycles ahead, and the parts are
  // registered before they are combined. No flag matches the resting state.
  typedef logic [6:0] lfsr_t;

  function automatic lfsr_t lfsr_next(lfsr_t state);
    return {state[5:0], !(state[6] ^ state[5])};
  endfunction

  // The step is written out rather than calling lfsr_next, because Icarus 12 does not take a
  // constant function that calls another function.
  function automatic lfsr_t lfsr_after(input int cycles);
    lfsr_t state;
    state = '0;
    for (int i = 0; i < cycles; i++) state = {state[5:0], !(state[6] ^ state[5])};
    return state;
  endfunction

  function automatic logic [2:0] lfsr_match(lfsr_t state, lfsr_t target);
    return {state[6:5] == target[6:5], state[4:2] == target[4:2], state[1:0] == target[1:0]};
  endfunction

  localparam lfsr_t RELEASE_STATE = lfsr_after(STEP_CYCLES - 3);
  localparam lfsr_t CLOSE_STATE = lfsr_after(WINDOW - 3);

  logic       open;                            // the window and the counter run
  lfsr_t      lfsr;
  logic [2:0] release_match, close_match;
  logic       releasing, closing;              // last cycle of the step, of the window

  always_ff @(posedge clk) begin
    lfsr          <= open ? lfsr_next(lfsr) : '0;
    release_match <= lfsr_match(lfsr, RELEASE_STATE);
    close_match   <= lfsr_match(lfsr, CLOSE_STATE);
    releasing     <= &release_match;
    closing       <= &close_match;
  end

  // SEQUENCE
  // The state is one-hot, with idle as none of the four. A START edge is a request only if the
  // state was idle a cycle before, so an edge during a window or less than a cycle after its end
  // is ignored. STEP and the count window follow the state through two more registers each: STEP
  // rises two edges after the launch, and the window opens with it. A request already allowed
  // launches even if START has fallen since its edge, so a START of one period runs a full
  // window.
  logic       armed, stepping, counting, holding;
  logic       step_on, open_delayed, window_open, window_end;
  logic [3:0] code_held;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      quiet    <= 1'b0;
      armed    <= 1'b0;
      stepping <= 1'b0;
      counting <= 1'b0;
      holding  <= 1'b0;
      open     <= 1'b0;
      step_on  <= 1'b0;
      done     <= 1'b0;
      step     <= 4'd0;
    end else begin
      quiet    <= !(armed || stepping || counting || holding);
      armed    <= rose || (armed && refused && !start_low);
      stepping <= !refused && (armed || (stepping && !releasing));
      counting <= !refused && ((stepping && releasing) || (counting && !window_end));
      holding  <= !refused && !start_low && ((counting && window_end) || holding);
      open     <= !refused && (armed || (open && !closing));
      step_on  <= !refused && (stepping || holding);
      done     <= !armed && (done || (counting && window_end));
      step     <= step_on ? code_held : 4'd0;
    end
  end

  always_ff @(posedge clk) begin
    if (armed) code_held <= code;
    open_delayed <= open;
    window_open  <= open_delayed;
  end

  // CROSSING COUNTER
  // The valid bits follow the samples down the pipeline: sampled, waiting, paired, compared,
  // counted.
  // The stream is sample_rise then sample_fall in each period. The sample before the first pair
  // reads as high, so a rail already above the threshold when counting starts is not a crossing.
  // A pair holds at most one rising crossing.
  logic valid_sample, valid_waiting, valid_pair, valid_crossing;
  logic last_low, crossing;

  wire crossing_next = valid_pair && ((last_low && pair_rise) || (!pair_rise && pair_fall));

  // valid_pair alone has a reset, which clears the crossing behind it after one edge.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) valid_pair <= 1'b0;
    else          valid_pair <= valid_waiting;
  end

  always_ff @(posedge clk) begin
    valid_sample   <= window_open;
    valid_waiting  <= valid_sample;
    valid_crossing <= valid_pair;
    window_end     <= valid_crossing && !valid_pair;
    last_low       <= valid_pair && !pair_fall;
    crossing       <= crossing_next;
  end

  // The count is kept as a thermometer, level[i] high once i + 1 crossings are counted, which
  // saturates at 15 by itself and needs two gates a bit. Its binary value is registered a cycle
  // later, bit 0 in two halves of four terms each. DONE rises with that COUNT for the window's
  // last pair, WINDOW + 5 cycles after STEP.
  logic [14:0] level;
  logic [3:1]  count_high;
  logic [1:0]  count_odd;                      // level odd, from its low and its high half

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      level      <= '0;
      count_high <= '0;
      count_odd  <= '0;
    end else begin
      level         <= rose ? '0 : (level | ({level[13:0], 1'b1} & {15{crossing}}));
      count_high[3] <= level[7];
      count_high[2] <= (level[3] && !level[7]) || level[11];
      count_high[1] <= (level[1] && !level[3]) || (level[5] && !level[7])
                       || (level[9] && !level[11]) || level[13];
      count_odd[0]  <= (level[0] && !level[1]) || (level[2] && !level[3]) || (level[4] && !level[5])
                       || (level[6] && !level[7]);
      count_odd[1]  <= (level[8] && !level[9]) || (level[10] && !level[11])
                       || (level[12] && !level[13]) || level[14];
    end
  end

  assign count = {count_high, count_odd[0] || count_odd[1]};

endmodule
