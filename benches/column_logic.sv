`timescale 1ns/1ps
// Sequencer with its clock, reset and ramp step counter, for d_cosim inside ngspice.
module column_logic #(
  parameter int STEPS = 32,       // 1024 in use
  parameter int RESET_NS = 4000   // auto-zero held in reset before the first conversion
) (
  input  logic       q,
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

  // CLOCK AND RESET
  // Rising edges at 5 + 10k ns. Reset holds the column in auto-zero for RESET_NS, as after
  // power-up, so the first conversion starts settled (at 4005 ns by default).
  logic clk = 1'b0;
  logic rst_n = 1'b1;

  always #5 clk = ~clk;

  // Reset falls one delta after time zero, once the flops wait on its edge; a reset that
  // starts low is never seen by an edge-triggered flop and leaves every output unknown.
  initial begin
    #0 rst_n = 1'b0;
    #(RESET_NS) rst_n = 1'b1;
  end

  // RAMP STEP COUNTER
  // Reads k during ramp step k of phi2, so it moves with the ramp staircase.
  logic [9:0] count;
  logic [3:0] step_cycle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      step_cycle <= '0;
    end else if (!phi2) begin
      count <= '0;
      step_cycle <= '0;
    end else if (step_cycle == 4'd9) begin
      count <= count + 1'b1;
      step_cycle <= '0;
    end else begin
      step_cycle <= step_cycle + 1'b1;
    end
  end

  seq #(.STEPS(STEPS)) sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .q(q),
    .count(count),
    .phi_az(phi_az),
    .phi1(phi1),
    .s1(s1),
    .s2(s2),
    .phi2(phi2),
    .en(en),
    .code(code),
    .done(done),
    .ovr(ovr)
  );

endmodule
