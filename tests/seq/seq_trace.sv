`timescale 1ns/1ps
// One 32-step conversion of the column's logic, printed cycle by cycle for the timing diagram.
module seq_trace #(
  parameter int TRIP_STEP = 20,     // the latch decides at this strobe
  parameter real DECISION_NS = 3.0  // after en rises
);

  localparam int LENGTH = 100 + 10 * 32 + 10;

  logic q = 1'b0;
  logic phi_az, phi1, s1, s2, phi2, en, done, ovr;
  logic [9:0] code;

  column_logic #(.STEPS(32), .RESET_NS(20)) logic_under_test (
    .q(q), .phi_az(phi_az), .phi1(phi1), .s1(s1), .s2(s2), .phi2(phi2), .en(en),
    .code(code), .done(done), .ovr(ovr)
  );

  // LATCH MODEL
  always @(posedge en)
    if (logic_under_test.count == TRIP_STEP)
      q <= #(DECISION_NS) 1'b1;

  always @(negedge phi_az) q <= 1'b0;

  // TRACE
  // Cycle 0 starts at the first rising edge after reset; each line holds the levels between
  // that cycle's rising edge and the next, read at the falling edge.
  int cycle = -1;

  always @(posedge logic_under_test.clk)
    if (logic_under_test.rst_n)
      cycle <= cycle + 1;

  initial $display("cycle phi_az phi1 s1 s2 phi2 en q done ovr code");

  always @(negedge logic_under_test.clk) begin
    if (cycle >= 0)
      $display("%0d %b %b %b %b %b %b %b %b %b %0d", cycle, phi_az, phi1, s1, s2, phi2, en, q,
               done, ovr, code);
    if (cycle == LENGTH - 1)
      $finish;
  end

endmodule
