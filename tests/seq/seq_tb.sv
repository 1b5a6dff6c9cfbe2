`timescale 1ns/1ps
// Self-checking bench of one sequencer window against a reference model.
module seq_tb #(
  parameter int STEPS = 32
) (
  output bit finished,
  output int failures,
  output int checks
);

  localparam int AZ_END = 40;
  localparam int PHI1_END = 41;
  localparam int S1_START = 42;
  localparam int S1_END = 72;
  localparam int S2_START = 73;
  localparam int PHI2_START = 100;
  localparam int STEP_CYCLES = 10;
  localparam int EN_START = 8;
  localparam int TEST_DELAY = 4;
  localparam int TAIL = 10;
  localparam int PHI2_END = PHI2_START + STEP_CYCLES * STEPS;
  localparam int LENGTH = PHI2_END + TAIL;
  localparam int NEVER = 1 << 20;  // trip step of a pixel that never trips, or a case with no reset
  localparam real SAMPLE_NS = (TEST_DELAY - 2) * 10.0;  // q sampled this long after en rises
  localparam int MID_PHI2 = PHI2_START + STEP_CYCLES * (STEPS / 2);

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       q = 1'b0;
  logic [9:0] count;
  logic       phi_az, phi1, s1, s2, phi2, en, done, ovr;
  logic [9:0] code;
  logic [17:0] outputs;

  assign outputs = {phi_az, phi1, s1, s2, phi2, en, code, done, ovr};

  seq #(.STEPS(STEPS)) dut (
    .clk(clk), .rst_n(rst_n), .q(q), .count(count),
    .phi_az(phi_az), .phi1(phi1), .s1(s1), .s2(s2), .phi2(phi2), .en(en),
    .code(code), .done(done), .ovr(ovr)
  );

  always #5 clk = ~clk;

  // CASES
  // One conversion each, back to back: trip step, latch decision delay (ns), and the cycle
  // of the conversion at which reset is asserted. A reset conversion is abandoned, and the
  // next case starts at the first clock edge after reset is released.
  localparam int CASES = 16;
  int  trip_step [CASES] = '{0, 13, 2, STEPS - 5, NEVER, 0, STEPS - 1, 9,
                             3, 5, 7, 11, STEPS / 4, 5, STEPS - 2, 1};
  real decision_ns [CASES] = '{2.0, 7.5, 5.0, 9.5, 3.0, 1.0, 15.0, 25.0,
                               4.0, 4.0, 6.0, 3.0, 3.0, 2.0, 5.0, 8.0};
  int  reset_at [CASES] = '{NEVER, NEVER, NEVER, NEVER, NEVER, NEVER, NEVER, NEVER,
                            20, NEVER, 57, NEVER, MID_PHI2 + 3, NEVER, MID_PHI2 + EN_START + 1, NEVER};
  string name [CASES] = '{"first strobe", "mid window", "bright", "dark after bright",
                          "overrange", "first strobe after overrange", "last strobe",
                          "decision after the sample", "reset mid phi_az",
                          "after reset mid phi_az", "reset mid s1", "after reset mid s1",
                          "reset mid phi2 after the decision", "after reset mid phi2",
                          "reset mid phi2 with en high, undecided",
                          "after reset with en high"};

  // REFERENCE MODEL
  int cycle = -1;       // cycles since the first edge after reset
  int conversion = -1;  // case index
  int n;                // cycle within the conversion

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= -1;
    end else begin
      cycle <= cycle + 1;
      if ((cycle + 1) % LENGTH == 0)
        conversion <= conversion + 1;
    end
  end

  assign n = cycle < 0 ? -1 : cycle % LENGTH;

  // The ramp counter reads k during step k of phi2.
  assign count = (n >= PHI2_START && n < PHI2_END) ? 10'((n - PHI2_START) / STEP_CYCLES) : 10'd0;

  // A decision that comes after q is sampled counts for the next strobe.
  function automatic int expected_step(int index);
    if (trip_step[index] >= STEPS)
      return NEVER;
    if (decision_ns[index] < SAMPLE_NS)
      return trip_step[index];
    return trip_step[index] + 1;
  endfunction

  function automatic int commit_cycle(int step);
    if (step < STEPS)
      return PHI2_START + STEP_CYCLES * step + EN_START + TEST_DELAY;
    return PHI2_END + TEST_DELAY - 1;
  endfunction

  // LATCH MODEL
  // Decides after each strobe and holds q until the end of the next phi_az, so a bright
  // result stays visible well into the following conversion, and through a reset.
  always @(posedge en) begin
    if (conversion >= 0 && conversion < CASES && count >= trip_step[conversion])
      q <= #(decision_ns[conversion]) 1'b1;
  end

  always @(negedge phi_az) q <= 1'b0;

  // CHECKS
  initial $timeformat(-9, 1, " ns", 10);

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL window %0d t=%t conversion %0d cycle %0d: %s", STEPS, $time, conversion, n,
                 what);
    end
  endtask

  task automatic check_known(input string when);
    // Icarus 13 gives $isunknown of an inline concatenation as 1, so test the packed vector.
    check(!$isunknown(outputs), $sformatf("unknown output %s: %b", when, outputs));
  endtask

  task automatic check_idle(input string when);
    check(outputs === {2'b11, 16'b0},
          $sformatf("outputs not in auto-zero and cleared %s: %b", when, outputs));
  endtask

  always @(negedge clk) begin
    if (!rst_n) begin
      check_known("in reset");
      check_idle("in reset");
    end else if (n >= 0 && conversion >= 0 && conversion < CASES) begin
      bit step_en, expect_done, expect_ovr;
      int step, expect_code;

      step = expected_step(conversion);
      step_en = n >= PHI2_START && n < PHI2_END && (n - PHI2_START) % STEP_CYCLES >= EN_START;
      expect_done = n >= commit_cycle(step);
      expect_ovr = expect_done && step >= STEPS;
      expect_code = !expect_done ? 0 : step < STEPS ? step : 1023;

      check_known("after reset");
      check(phi_az === (n < AZ_END), "phi_az");
      check(phi1 === (n < PHI1_END), "phi1");
      check(s1 === (n >= S1_START && n < S1_END), "s1");
      check(s2 === (n >= S2_START && n < PHI2_END), "s2");
      check(phi2 === (n >= PHI2_START && n < PHI2_END), "phi2");
      check(en === step_en, "en");
      check(done === expect_done, $sformatf("done %b, expected %b", done, expect_done));
      check(ovr === expect_ovr, $sformatf("ovr %b, expected %b", ovr, expect_ovr));
      check(code === 10'(expect_code), $sformatf("code %0d, expected %0d", code, expect_code));
      check(!(phi_az && s1) && !(phi1 && s1) && !(s1 && s2), "overlapping switch phases");

      if (n == LENGTH - 1)
        $display("window %0d conversion %0d (%s): code %0d done %b ovr %b", STEPS, conversion,
                 name[conversion], code, done, ovr);
    end
  end

  // SEQUENCE
  initial begin
    // Reset test: asserted after time zero so the flops see its edge.
    #1 rst_n = 1'b0;
    #1 check_known("in reset");
    check_idle("in reset");
    #17 rst_n = 1'b1;

    // Resets are asserted 2 ns after a falling clock edge, held over two rising edges, and
    // released 4 ns before the next.
    forever begin
      @(negedge clk);
      if (conversion >= CASES)
        break;
      if (conversion >= 0 && n == reset_at[conversion]) begin
        $display("window %0d conversion %0d (%s): reset at cycle %0d, code %0d done %b", STEPS,
                 conversion, name[conversion], n, code, done);
        #2 rst_n = 1'b0;
        #1 check_known("after a mid-run reset");
        check_idle("after a mid-run reset");
        #18 rst_n = 1'b1;
      end
    end
    finished = 1'b1;
  end

  initial begin
    #((CASES + 4) * LENGTH * 10);
    if (!finished) begin
      $display("window %0d: no verdict, timed out", STEPS);
      $fatal(1, "timeout");
    end
  end

endmodule
