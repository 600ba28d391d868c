// Self-checking bench of the self-test sequencer around the macro model: prints failures = N.
`timescale 1ns/1ps
module selftest_bench;

  logic clock = 1'b0;
  logic reset = 1'b0;
  logic start = 1'b0;

  always #5 clock = ~clock;

  // CASES
  // The pattern A5C3 stores a 1 in columns 0, 8 and 15 in the first pass and a 0 in columns 3
  // and 12, so each weak cell fails in the pass named beside it. A weak 1 fails within 105
  // cycles of test mode, and a weak 0 within 11,400 (ff, 70 C).
  localparam int CASES = 6;
  bit finished [CASES];
  int errors [CASES];

  selftest_case #(.NAME("clean")) clean (
    .clock, .reset, .start, .finished(finished[0]), .errors(errors[0]));

  // Weak 1 in column 3, which stores a 1 in the second pass
  selftest_case #(.NAME("weak_one"), .LOW_ROW(5), .LOW_COLUMN(3), .LOW_VALUE(1)) weak_one (
    .clock, .reset, .start, .finished(finished[1]), .errors(errors[1]));

  // Weak 0 in column 12, which stores a 0 in the first pass
  selftest_case #(.NAME("weak_zero"), .HOLD_CYCLES(25000),
                  .HIGH_ROW(13), .HIGH_COLUMN(12), .HIGH_VALUE(0)) weak_zero (
    .clock, .reset, .start, .finished(finished[2]), .errors(errors[2]));

  // Two weak 1s that fail in the first pass: row 6 is read and reported first
  selftest_case #(.NAME("two_weak"), .LOW_ROW(11), .LOW_COLUMN(0), .LOW_VALUE(1),
                  .HIGH_ROW(6), .HIGH_COLUMN(8), .HIGH_VALUE(1)) two_weak (
    .clock, .reset, .start, .finished(finished[3]), .errors(errors[3]));

  // A weak 0 in row 14 that fails in the first pass and a weak 1 in row 1 that fails in the
  // second: the first failure in time is reported, not the lower row
  selftest_case #(.NAME("two_weak_passes"), .HOLD_CYCLES(25000),
                  .LOW_ROW(14), .LOW_COLUMN(3), .LOW_VALUE(0),
                  .HIGH_ROW(1), .HIGH_COLUMN(12), .HIGH_VALUE(1)) two_weak_passes (
    .clock, .reset, .start, .finished(finished[4]), .errors(errors[4]));

  // Normal mode: TM stays low, and a weak 1 takes 1,980 cycles
  selftest_case #(.NAME("normal_mode"), .TEST_MODE(0), .HOLD_CYCLES(20000),
                  .LOW_ROW(14), .LOW_COLUMN(0), .LOW_VALUE(1)) normal_mode (
    .clock, .reset, .start, .finished(finished[5]), .errors(errors[5]));

  initial begin
    int failures;
    $timeformat(-9, 0, " ns", 0);
    #2 reset = 1'b1;
    repeat (3) @(negedge clock);
    reset = 1'b0;
    repeat (2) @(negedge clock);
    start = 1'b1;
    @(negedge clock) start = 1'b0;
    failures = 0;
    foreach (finished[index]) begin
      wait (finished[index]);
      failures += errors[index];
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
