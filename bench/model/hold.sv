// Model hold: a 1 and a 0 held 1 ms under the WBL level and test mode given as plusargs.
`timescale 1ns/1ps

module hold_bench;

  `include "macro_pins.svh"

  initial begin
    int bitline_high, test_mode;
    real start_ns, one_start_v, zero_start_v;
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vddh=%f", vddh)
        || !$value$plusargs("vneg=%f", vneg) || !$value$plusargs("reference_step=%f", reference_step)
        || !$value$plusargs("bitline_high=%d", bitline_high)
        || !$value$plusargs("test_mode=%d", test_mode))
      $fatal(1, "hold_bench: needs +vdd +vddh +vneg +reference_step +bitline_high +test_mode");
    vss = 0.0;
    vref = vdd - reference_step;
    test = test_mode[0];
    #100;

    // WRITES
    // Row 0 holds 1s and row 1 holds 0s. An idle cycle then loads WBL.
    cycle(0, 1, 0, 16'hFFFF);
    cycle(0, 1, 1, 16'h0000);
    cycle(0, 0, 0, bitline_high ? 16'hFFFF : 16'h0000);
    start_ns = $realtime;

    // HOLD
    for (int step = 0; step <= 20; step++) begin
      #(start_ns + step * 50.0e3 - $realtime);
      $display("trace %0.3f %0.6f %0.6f", step * 0.05, macro.storage_node(0, 0),
               macro.storage_node(1, 0));
      if (step == 0) begin
        one_start_v = macro.storage_node(0, 0);
        zero_start_v = macro.storage_node(1, 0);
        $display("one_start_v = %0.6f", one_start_v);
        $display("zero_start_v = %0.6f", zero_start_v);
      end
    end
    $display("one_change_mv = %0.6f", (macro.storage_node(0, 0) - one_start_v) * 1.0e3);
    $display("zero_change_mv = %0.6f", (macro.storage_node(1, 0) - zero_start_v) * 1.0e3);
    $finish;
  end

endmodule
