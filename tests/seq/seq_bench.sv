`timescale 1ns/1ps
// The sequencer bench over the benches' 32-step window and the line's 1024-step window.
module seq_bench;

  bit short_finished, long_finished;
  int short_failures, long_failures, short_checks, long_checks;

  seq_tb #(.STEPS(32)) short_window (
    .finished(short_finished), .failures(short_failures), .checks(short_checks)
  );

  seq_tb #(.STEPS(1024)) long_window (
    .finished(long_finished), .failures(long_failures), .checks(long_checks)
  );

  // TOTAL
  // Each window stops the run with $fatal if it times out, so no total is printed then.
  initial begin
    wait (short_finished && long_finished);
    #1;
    $display("window 32: %0d checks, %0d failures", short_checks, short_failures);
    $display("window 1024: %0d checks, %0d failures", long_checks, long_failures);
    $display("checks = %0d", short_checks + long_checks);
    $display("failures = %0d", short_failures + long_failures);
    $finish;
  end

endmodule
