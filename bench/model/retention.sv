// Model retention: longest hold after which every cell still reads right, by bisection.
`timescale 1ns/1ps

module retention_bench;

  `include "macro_pins.svh"

  int trials = 0;
  logic [15:0] words [2] = '{16'hAAAA, 16'h5555};

  // TRIAL
  // Every row written with the word, then WBL at its complement through a clock-stopped hold,
  // then every row read. Both words of a column checkerboard, so each column holds a 1 and
  // then a 0 against the opposite WBL.
  task automatic trial(input real hold_ms, output bit passed);
    logic [15:0] word;
    passed = 1;
    trials++;
    foreach (words[i]) begin
      word = words[i];
      for (int row = 0; row < 16; row++) cycle(0, 1, row, word);
      cycle(0, 0, 0, ~word);
      #(hold_ms * 1.0e6);
      for (int row = 0; row < 16; row++) begin
        cycle(1, 0, row, ~word);
        #4;
        if (out !== word) begin
          if (passed)
            $display("retention trial: %0.3f ms, row %0d read %h for %h", hold_ms, row, out, word);
          passed = 0;
        end
      end
    end
  endtask

  initial begin
    real limit_ms, resolution_ms, low_ms, high_ms, middle_ms;
    bit passed;
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vddh=%f", vddh)
        || !$value$plusargs("vneg=%f", vneg)
        || !$value$plusargs("reference_step=%f", reference_step) || !$value$plusargs("limit_ms=%f", limit_ms)
        || !$value$plusargs("resolution_ms=%f", resolution_ms))
      $fatal(1, "retention_bench: needs +vdd +vddh +vneg +reference_step +limit_ms +resolution_ms");
    vss = 0.0;
    vref = vdd - reference_step;
    #100;

    // SEARCH
    // Double the hold from 1 ms until a trial fails or the limit passes, then halve the gap
    // between the longest pass and the shortest failure
    trial(0.0, passed);
    if (!passed) begin
      $display("retention_ms = 0");
      $display("retention_trials = %0d", trials);
      $finish;
    end
    low_ms = 0.0;
    high_ms = 1.0;
    trial(high_ms, passed);
    while (passed && high_ms < limit_ms) begin
      low_ms = high_ms;
      high_ms = (2.0 * high_ms < limit_ms) ? 2.0 * high_ms : limit_ms;
      trial(high_ms, passed);
    end
    if (passed) begin
      $display("retention reaches the search limit of %0.1f ms: the figure is a lower bound",
               limit_ms);
      low_ms = high_ms;
    end else begin
      while (high_ms - low_ms > resolution_ms) begin
        middle_ms = (low_ms + high_ms) / 2.0;
        trial(middle_ms, passed);
        if (passed) low_ms = middle_ms;
        else high_ms = middle_ms;
      end
    end
    $display("retention_ms = %0.3f", low_ms);
    if (!passed) $display("retention_failing_ms = %0.3f", high_ms);
    $display("retention_trials = %0d", trials);
    $finish;
  end

endmodule
