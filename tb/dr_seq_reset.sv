// Reset test of the test sequencer with its inputs low, high and unknown.
`timescale 1ns/1ps

module dr_seq_reset;

  localparam int CHECKS = 6;                   // falling edges checked after each release

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test, start, ready, cmp0, cmp1;
  logic [3:0] code;
  logic [3:0] step, count;
  logic       done;

  always #1.0 clk = ~clk;

  dr_seq dut (
    .clk, .rst_n, .test, .start, .ready, .code, .cmp0, .cmp1, .step, .count, .done
  );

  int unknown_outputs = 0;
  int levels_run = 0;
  int checks_run = 0;

  // Every input is held at one level through the reset and after it, as a tester that leaves
  // the pins floating would. An output bit counts once if it is X or Z at any check.
  task automatic reset_with_inputs(input logic level, input string label);
    logic [8:0] outputs, unknown;
    int         bits;

    {test, start, ready, cmp0, cmp1} = {5{level}};
    code = {4{level}};
    rst_n = 1'b0;
    repeat (8) @(posedge clk);
    @(negedge clk);
    #0.4 rst_n = 1'b1;

    unknown = '0;
    for (int i = 0; i < CHECKS; i++) begin
      @(negedge clk);
      outputs = {step, count, done};
      for (int b = 0; b < 9; b++)
        if (outputs[b] === 1'bx || outputs[b] === 1'bz) unknown[b] = 1'b1;
      checks_run++;
    end

    bits = $countones(unknown);
    $display("inputs at %s: STEP %b COUNT %b DONE %b, unknown bits %b (%0d)", label, step, count,
             done, unknown, bits);
    unknown_outputs += bits;
    levels_run++;
  endtask

  initial begin : sequence_of_levels
    reset_with_inputs(1'bx, "X");
    reset_with_inputs(1'b0, "0");
    reset_with_inputs(1'b1, "1");
    if (levels_run != 3 || checks_run != 3 * CHECKS)
      $fatal(1, "reset test ran %0d levels and %0d checks", levels_run, checks_run);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
