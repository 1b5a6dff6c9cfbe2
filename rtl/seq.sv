// Phase sequencer and code capture for one comparator column.
module seq #(
  parameter int STEPS = 32,        // ramp steps in the comparison window
  parameter int AZ_END = 40,       // phi_az in [0, AZ_END)
  parameter int PHI1_END = 41,     // phi1 in [0, PHI1_END)
  parameter int S1_START = 42,     // s1 in [S1_START, S1_END)
  parameter int S1_END = 72,
  parameter int S2_START = 73,     // s2 from S2_START to the end of phi2
  parameter int PHI2_START = 100,
  parameter int STEP_CYCLES = 10,  // cycles per ramp step
  parameter int EN_START = 8,      // en in [EN_START, STEP_CYCLES) of each step
  parameter int TEST_DELAY = 4,    // cycles from en rising to the q test, 2 to TAIL
  parameter int TAIL = 10          // cycles after phi2 before the next conversion
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,
  input  logic [9:0] count,
  output logic       phi_az,
  output logic       phi1,
  output logic       s1,
  output logic       s2,
  output logic       phi2,
  output logic       en,
  output logic [9:0] code,
  output logic       done,
  output logic       ovr
);

  localparam int PHI2_END = PHI2_START + STEP_CYCLES * STEPS;
  localparam int LENGTH = PHI2_END + TAIL;
  localparam int OVERRANGE_CYCLE = PHI2_END + TEST_DELAY - 1;  // one cycle after the last test
  localparam int WIDTH = $clog2(LENGTH);
  localparam int STEP_WIDTH = $clog2(STEP_CYCLES);

  // CYCLE COUNTERS
  logic [WIDTH-1:0] cycle, cycle_next;
  logic [STEP_WIDTH-1:0] step_cycle, step_cycle_next;  // position within a ramp step

  always_comb begin
    cycle_next = (cycle == WIDTH'(LENGTH - 1)) ? '0 : cycle + 1'b1;
    if (cycle_next == WIDTH'(PHI2_START) || step_cycle == STEP_WIDTH'(STEP_CYCLES - 1))
      step_cycle_next = '0;
    else
      step_cycle_next = step_cycle + 1'b1;
  end

  // Reset parks the counter on the last cycle, so the first edge after reset starts a conversion.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= WIDTH'(LENGTH - 1);
      step_cycle <= '0;
    end else begin
      cycle <= cycle_next;
      step_cycle <= step_cycle_next;
    end
  end

  // PHASES
  logic phi2_next, en_next;

  assign phi2_next = cycle_next >= WIDTH'(PHI2_START) && cycle_next < WIDTH'(PHI2_END);
  assign en_next = phi2_next && step_cycle_next >= STEP_WIDTH'(EN_START);

  // In reset the column sits in auto-zero with its sampling switches open, so a column held
  // in reset after power-up starts its first conversion settled.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi_az <= 1'b1;
      phi1 <= 1'b1;
      s1 <= 1'b0;
      s2 <= 1'b0;
      phi2 <= 1'b0;
      en <= 1'b0;
    end else begin
      phi_az <= cycle_next < WIDTH'(AZ_END);
      phi1 <= cycle_next < WIDTH'(PHI1_END);
      s1 <= cycle_next >= WIDTH'(S1_START) && cycle_next < WIDTH'(S1_END);
      s2 <= cycle_next >= WIDTH'(S2_START) && cycle_next < WIDTH'(PHI2_END);
      phi2 <= phi2_next;
      en <= en_next;
    end
  end

  // Q SYNCHRONISER
  logic q_meta, q_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q_meta <= 1'b0;
      q_sync <= 1'b0;
    end else begin
      q_meta <= q;
      q_sync <= q_meta;
    end
  end

  // CODE CAPTURE
  // The count is held from each en rising edge, and q is tested as a level TEST_DELAY
  // cycles later. With the default of 4, q is sampled as en falls, 20 ns after the strobe,
  // so a slow latch decision still counts for its own step.
  logic [9:0] strobe_count;
  logic [TEST_DELAY-1:0] strobe_pipe;
  logic start, strobe, test;

  assign start = cycle_next == '0;
  assign strobe = en_next && !en;
  assign test = strobe_pipe[TEST_DELAY-1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_count <= '0;
      strobe_pipe <= '0;
      code <= '0;
      done <= 1'b0;
      ovr <= 1'b0;
    end else begin
      strobe_pipe <= {strobe_pipe[TEST_DELAY-2:0], strobe};
      if (strobe)
        strobe_count <= count;

      if (start) begin
        strobe_pipe <= '0;
        code <= '0;
        done <= 1'b0;
        ovr <= 1'b0;
      end else if (!done && test && q_sync) begin
        code <= strobe_count;
        done <= 1'b1;
      end else if (!done && cycle_next == WIDTH'(OVERRANGE_CYCLE)) begin
        code <= 10'd1023;
        done <= 1'b1;
        ovr <= 1'b1;
      end
    end
  end

endmodule
