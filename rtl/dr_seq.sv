// Test sequencer: fires the step generator and counts the rail's rising threshold crossings.
module dr_seq #(
  parameter int unsigned WINDOW = 100          // cycles of CLK in one count window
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

  // INPUT SYNCHRONISERS
  logic [1:0] start_sync, ready_sync, test_sync;
  logic       start_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      ready_sync <= '0;
      test_sync  <= '0;
      start_seen <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      ready_sync <= {ready_sync[0], ready};
      test_sync  <= {test_sync[0], test};
      start_seen <= start_sync[1];
    end
  end

  wire launch = start_sync[1] && !start_seen && test_sync[1] && ready_sync[1];

  // COMPARATOR CAPTURE
  // Each comparator output is captured on the clock edge opposite to the one that decides it,
  // which leaves a half period less the decision time for setup and a whole period for hold.
  // Capturing on the deciding edge races the comparator against the clock tree.
  logic sample_rise_neg;                       // cmp0, on the falling edge
  logic sample_rise, sample_fall;              // both samples of one period, in the rising domain

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sample_rise_neg <= 1'b0;
    else        sample_rise_neg <= cmp0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_rise <= 1'b0;
      sample_fall <= 1'b0;
    end else begin
      sample_rise <= sample_rise_neg;
      sample_fall <= cmp1;
    end
  end

  // WINDOW AND STEP
  // The samples reach the counter two edges after the rail was compared, so counting is
  // enabled two cycles after launch and runs for WINDOW cycles.
  localparam int unsigned LATENCY = 2;
  localparam int unsigned LAST = WINDOW + LATENCY - 1;

  logic [7:0] cycle;
  logic       active, fired;
  logic [3:0] code_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle     <= '0;
      active    <= 1'b0;
      fired     <= 1'b0;
      done      <= 1'b0;
      code_held <= '0;
    end else if (launch) begin
      cycle     <= '0;
      active    <= 1'b1;
      fired     <= 1'b1;
      done      <= 1'b0;
      code_held <= code;
    end else begin
      if (active) begin
        cycle <= cycle + 8'd1;
        if (cycle == LAST[7:0]) begin
          active <= 1'b0;
          done   <= 1'b1;
        end
      end
      if (!start_sync[1]) fired <= 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) step <= '0;
    else        step <= (fired && start_sync[1]) ? code_held : 4'd0;
  end

  // CROSSING COUNTER
  // The interleaved stream is sample_rise then sample_fall in each period. The last bit starts
  // at one, so a rail already above the threshold at the start is not counted as a crossing.
  wire       counting = active && (cycle >= LATENCY[7:0]);
  logic      last_bit;
  wire [1:0] rises = {1'b0, (!last_bit && sample_rise)} + {1'b0, (!sample_rise && sample_fall)};
  wire [4:0] total = {1'b0, count} + {3'b000, rises};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count    <= '0;
      last_bit <= 1'b1;
    end else if (launch) begin
      count    <= '0;
      last_bit <= 1'b1;
    end else if (counting) begin
      count    <= total[4] ? 4'd15 : total[3:0];
      last_bit <= sample_fall;
    end
  end

endmodule
