// One self-test run: a sequencer, its macro model, a pin monitor and the expected report.
`timescale 1ns/1ps
module selftest_case #(
  parameter string       NAME = "clean",
  parameter logic [15:0] PATTERN = 16'hA5C3,
  parameter bit          TEST_MODE = 1,
  parameter int          HOLD_CYCLES = 2000,
  // Weak cells: LOW in columns 0 to 7, HIGH in columns 8 to 15, row -1 for none
  parameter int          LOW_ROW = -1,
  parameter int          LOW_COLUMN = 0,
  parameter int          LOW_VALUE = 1,
  parameter int          HIGH_ROW = -1,
  parameter int          HIGH_COLUMN = 8,
  parameter int          HIGH_VALUE = 1
) (
  input  logic clock,
  input  logic reset,
  input  logic start,
  output bit   finished,
  output int   errors
);

  // SUPPLIES
  // The rails of the parameter file's corner, VREF 0.2 V below VDD as in the transistor benches
  real vdd = 1.89, vddh = 3.47, vneg = -0.2, vref = 1.56, vss = 0.0;

  logic        busy, done, first_fail_valid, first_fail_pass;
  logic [5:0]  fail_count;
  logic [3:0]  first_fail_address, ADDR;
  logic [15:0] first_fail_columns, DIN, DOUT, low_dout, high_dout;
  logic        RE, WE, TM;

  // Stop this case's clock once it has finished, at a falling edge
  logic case_clock;
  assign case_clock = clock && !finished;

  selftest_sequencer sequencer (
    .clock(case_clock), .reset, .start, .test_mode(TEST_MODE), .pattern(PATTERN),
    .hold_cycles(24'(HOLD_CYCLES)), .busy, .done, .fail_count, .first_fail_valid,
    .first_fail_address, .first_fail_pass, .first_fail_columns, .ADDR, .RE, .WE, .DIN, .TM, .DOUT
  );

  // MACRO
  // The model holds one weak cell, so two models on the same pins make one macro with two:
  // columns 0 to 7 come from the first and 8 to 15 from the second.
  // A stored 0 that rises turns its own write transistor off, so a weak 0 needs a far larger
  // factor than a weak 1. At ff and 70 C in test mode, 2e8 lifts a 0 to the threshold in
  // 114 us and 1e3 brings a 1 down in 1.05 us, where a sound 1 takes 1.05 ms and a sound 0
  // never gets there. The model's step shrinks with the factor while a weak 0's WBL sits at
  // 0, so keep weak 0s in late rows, which are written just before the hold.
  localparam real ONE_FACTOR = 1.0e3;
  localparam real ZERO_FACTOR = 2.0e8;
  phegainram #(
    .WEAK_ROW(LOW_ROW), .WEAK_COLUMN(LOW_COLUMN), .WEAK_VALUE(LOW_VALUE),
    .WEAK_FACTOR(LOW_VALUE == 1 ? ONE_FACTOR : ZERO_FACTOR)
  ) low_macro (
    .CLK(case_clock), .ADDR, .RE, .WE, .DIN, .TM, .DOUT(low_dout),
    .VDD(vdd), .VDDH(vddh), .VNEG(vneg), .VREF(vref), .VSS(vss)
  );
  phegainram #(
    .WEAK_ROW(HIGH_ROW), .WEAK_COLUMN(HIGH_COLUMN), .WEAK_VALUE(HIGH_VALUE),
    .WEAK_FACTOR(HIGH_VALUE == 1 ? ONE_FACTOR : ZERO_FACTOR)
  ) high_macro (
    .CLK(case_clock), .ADDR, .RE, .WE, .DIN, .TM, .DOUT(high_dout),
    .VDD(vdd), .VDDH(vddh), .VNEG(vneg), .VREF(vref), .VSS(vss)
  );
  assign DOUT = {high_dout[15:8], low_dout[7:0]};

  task automatic error(input string message);
    errors++;
    $display("%s: %s at %0t", NAME, message, $realtime);
  endtask

  // A case ends at its first pin error: the macro's later reads tell nothing more, and a weak 0
  // held against its own WBL costs the model hours
  bit stopped = 0;

  task automatic pin_error(input string message);
    error(message);
    stopped = 1;
  endtask

  // EXPECTED REPORT
  // A weak cell fails in the pass that stores its weak value, and passes in the other
  int          expected_count;
  bit          expected_valid;
  logic [3:0]  expected_address;
  logic        expected_pass;
  logic [15:0] expected_columns;

  function automatic logic [15:0] failing_columns(int pass, int row);
    logic [15:0] columns = '0;
    if (LOW_ROW == row && (PATTERN[LOW_COLUMN] ^ pass) == LOW_VALUE) columns[LOW_COLUMN] = 1'b1;
    if (HIGH_ROW == row && (PATTERN[HIGH_COLUMN] ^ pass) == HIGH_VALUE) columns[HIGH_COLUMN] = 1'b1;
    return columns;
  endfunction

  initial begin
    if (LOW_COLUMN > 7 || HIGH_COLUMN < 8) $fatal(1, "%s: weak column in the wrong half", NAME);
    expected_count = 0;
    expected_valid = 0;
    expected_address = '0;
    expected_pass = 0;
    expected_columns = '0;
    for (int pass = 0; pass < 2; pass++)
      for (int row = 0; row < 16; row++)
        if (failing_columns(pass, row) != '0) begin
          if (!expected_valid) begin
            expected_valid = 1;
            expected_address = row;
            expected_pass = pass;
            expected_columns = failing_columns(pass, row);
          end
          expected_count++;
        end
  end

  // PIN MONITOR
  // What the macro samples at each rising edge
  bit          released = 0;
  bit          previous_access = 0;
  logic        previous_tm = 1'b0;
  bit          tm_guard = 0;
  logic [15:0] loaded_din;
  logic [15:0] written_word;
  bit          holding = 0;
  int          hold_edges, writes, reads;
  int          row_writes [16];
  int          row_reads [16];

  always @(posedge case_clock) begin
    bit access;
    if (reset) begin
      released = 0;
    end else if (!released) begin
      released = 1;
      previous_access = 0;
      previous_tm = TM;
    end else begin
      if ($isunknown({ADDR, RE, WE, DIN, TM})) pin_error("unknown macro pin");
      access = RE || WE;
      if (RE && WE) pin_error("RE and WE both high");

      // TM: no access at the edges before and after a change, nor at the next edge
      if (TM !== previous_tm) begin
        if (previous_access || access) pin_error("TM changed next to an access");
        tm_guard = 1;
      end else if (tm_guard) begin
        if (access) pin_error("access one idle cycle after TM changed");
        tm_guard = 0;
      end
      if (access && TM !== TEST_MODE) pin_error("access with TM not as selected");

      // HOLD
      // Review R2: WBL holds the complement of the stored word through the hold and the reads
      if (WE) begin
        if (holding) pin_error("write after a hold without reads");
        written_word = DIN;
        writes++;
        row_writes[ADDR]++;
        hold_edges = 0;
      end else if (RE) begin
        if (holding && hold_edges != (HOLD_CYCLES > 0 ? HOLD_CYCLES : 1))
          pin_error($sformatf("hold of %0d idle cycles, %0d programmed", hold_edges, HOLD_CYCLES));
        holding = 0;
        if (loaded_din !== ~written_word)
          pin_error($sformatf("WBL at %h in a read of the word %h", loaded_din, written_word));
        reads++;
        row_reads[ADDR]++;
      end else if (writes > reads) begin
        if (DIN !== ~written_word)
          pin_error($sformatf("WBL loaded with %h in a hold of the word %h", DIN, written_word));
        holding = 1;
        hold_edges++;
      end
      // The data register loads DIN in write and idle cycles
      if (!RE) loaded_din = DIN;

      previous_access = access;
      previous_tm = TM;
    end
  end

  // RUN
  initial begin
    int cycles;
    errors = 0;
    finished = 0;
    writes = 0;
    reads = 0;
    foreach (row_writes[row]) begin
      row_writes[row] = 0;
      row_reads[row] = 0;
    end
    @(posedge start);
    cycles = 0;
    // Two passes of 16 writes, the hold and 16 reads, and the test-mode settling
    while (!done && !stopped && cycles < 2 * HOLD_CYCLES + 100) begin
      @(negedge clock);
      cycles++;
    end
    if (stopped) begin
      $display("%s: stopped at a pin error after %0d cycles, %0d errors", NAME, cycles, errors);
    end else begin
      // REPORT
      if (!done) error("not done");
      if (busy !== 1'b0) error("busy when done");
      if (TM !== 1'b0) error("TM high when done");
      if (fail_count !== 6'(expected_count))
        error($sformatf("fail count %0d, %0d expected", fail_count, expected_count));
      if (first_fail_valid !== expected_valid)
        error($sformatf("first failure valid %b, %b expected",
                        first_fail_valid, expected_valid));
      if (expected_valid && first_fail_address !== expected_address)
        error($sformatf("first failing row %0d, %0d expected",
                        first_fail_address, expected_address));
      if (expected_valid && first_fail_pass !== expected_pass)
        error($sformatf("first failing pass %0d, %0d expected", first_fail_pass, expected_pass));
      if (first_fail_columns !== expected_columns)
        error($sformatf("first failing columns %h, %h expected",
                        first_fail_columns, expected_columns));
      foreach (row_writes[row])
        if (row_writes[row] != 2 || row_reads[row] != 2)
          error($sformatf("row %0d written %0d and read %0d times, 2 each expected",
                          row, row_writes[row], row_reads[row]));
      $display("%s: fail count %0d, first row %0d, pass %0d, columns %h, valid %b, %0d cycles,",
               NAME, fail_count, first_fail_address, first_fail_pass, first_fail_columns,
               first_fail_valid, cycles, " %0d errors", errors);
    end
    finished = 1;
  end

endmodule
