// Scalar-port shell of the test sequencer for ngspice's d_cosim, which maps ports bit by bit.
`timescale 1ps/1ps
module dr_seq_cosim (
  input  wire clk, rst_n, test, start, ready,
  input  wire code3, code2, code1, code0,
  input  wire cmp0, cmp1,
  output wire step3, step2, step1, step0,
  output wire count3, count2, count1, count0,
  output wire done
);
  dr_seq sequencer (
    .clk, .rst_n, .test, .start, .ready,
    .code ({code3, code2, code1, code0}),
    .cmp0, .cmp1,
    .step ({step3, step2, step1, step0}),
    .count({count3, count2, count1, count0}),
    .done
  );
endmodule
