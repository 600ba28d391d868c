// Reset test of the self-test sequencer: no output may be unknown after reset.
`timescale 1ns/1ps
module reset_bench;

  logic        clock = 1'b0;
  logic        reset = 1'b0;
  logic        start = 1'b0;
  logic        test_mode;
  logic [15:0] pattern;
  logic [23:0] hold_cycles;
  logic [15:0] DOUT;

  logic        busy, done;
  logic [5:0]  fail_count;
  logic        first_fail_valid, first_fail_pass;
  logic [3:0]  first_fail_address, ADDR;
  logic [15:0] first_fail_columns, DIN;
  logic        RE, WE, TM;

  int unknowns = 0;

  always #5 clock = ~clock;

  selftest_sequencer sequencer (
    .clock, .reset, .start, .test_mode, .pattern, .hold_cycles,
    .busy, .done, .fail_count, .first_fail_valid, .first_fail_address, .first_fail_pass,
    .first_fail_columns, .ADDR, .RE, .WE, .DIN, .TM, .DOUT
  );

  // Every output bit that is X or Z
  function automatic int unknown_bits();
    logic [63:0] outputs;
    int count = 0;
    outputs = {busy, done, fail_count, first_fail_valid, first_fail_address, first_fail_pass,
               first_fail_columns, ADDR, RE, WE, DIN, TM};
    for (int bit_index = 0; bit_index < 64; bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    return count;
  endfunction

  task automatic check(input string where);
    int found = unknown_bits();
    if (found != 0) $display("unknown outputs %0d at %0t, %s", found, $realtime, where);
    unknowns += found;
  endtask

  // Ten cycles sampled at falling edges, away from the registers' edge
  task automatic check_cycles(input string where);
    repeat (10) begin
      @(negedge clock);
      check(where);
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // POWER-UP
    // Tester inputs and DOUT start unknown, as the macro's latch powers up unknown
    test_mode   = 1'bx;
    pattern     = 'x;
    hold_cycles = 'x;
    DOUT        = 'x;
    #2 reset = 1'b1;
    #1 check("reset asserted before any clock edge");
    check_cycles("in reset from power-up");
    reset = 1'b0;
    check_cycles("after the first reset, inputs unknown");

    // RESET IN A TEST-MODE HOLD
    test_mode   = 1'b1;
    pattern     = 16'h5A0F;
    hold_cycles = 24'd100;
    DOUT        = 16'h0000;
    start = 1'b1;
    @(negedge clock) start = 1'b0;
    wait (sequencer.step == sequencer.HOLD);
    repeat (20) @(negedge clock);
    if (!TM) $display("TM low in a test-mode hold, the reset below is not tested there");
    #2 reset = 1'b1;
    #1 check("reset asserted in a hold");
    // Inputs unknown again, so that nothing known leaks from them into the reset state
    test_mode   = 1'bx;
    pattern     = 'x;
    hold_cycles = 'x;
    DOUT        = 'x;
    check_cycles("in reset from a hold");
    reset = 1'b0;
    check_cycles("after reset from a hold");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
