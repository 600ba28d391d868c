// Weak cell, unknowns and WBL dependence of the model, on the channel-only known answer.
`timescale 1ns/1ps

module weak_bench;

  logic        clock = 0;
  logic [3:0]  address = 0;
  logic        read = 0;
  logic        write = 0;
  logic [15:0] data = 0;
  logic [15:0] out;
  real vdd = 1.8, vddh = 3.3, vneg = -0.2, vref = 1.6, vss = 0.0;
  int errors = 0;

  // Row 3, column 7 leaks four times as fast while it holds a 1: 250 ms to the threshold
  phegainram #(.WEAK_ROW(3), .WEAK_COLUMN(7), .WEAK_VALUE(1), .WEAK_FACTOR(4.0)) macro (
    .CLK(clock), .ADDR(address), .RE(read), .WE(write), .DIN(data), .TM(1'b0), .DOUT(out),
    .VDD(vdd), .VDDH(vddh), .VNEG(vneg), .VREF(vref), .VSS(vss)
  );

  task automatic cycle(input logic read_enable, input logic write_enable, input int row,
                       input logic [15:0] word);
    read = read_enable;
    write = write_enable;
    address = row;
    data = word;
    #5 clock = 1;
    #9 clock = 0;
  endtask

  task automatic expect_word(input string what, input logic [15:0] word);
    if (out !== word) begin
      $display("weak_bench: %s read %h, expected %h", what, out, word);
      errors++;
    end
  endtask

  initial begin
    #100;
    expect_word("DOUT before the first read", 16'hxxxx);
    cycle(1, 0, 9, 16'h0000);
    expect_word("row never written", 16'hxxxx);

    // A 1 in every cell of rows 2 and 3, WBL opposite, 500 ms
    cycle(0, 1, 2, 16'hFFFF);
    cycle(0, 1, 3, 16'hFFFF);
    cycle(0, 0, 0, 16'h0000);
    #500e6;
    cycle(1, 0, 2, 16'h0000);
    expect_word("row 2 after 500 ms", 16'hFFFF);
    cycle(1, 0, 3, 16'h0000);
    expect_word("row 3 after 500 ms", 16'hFF7F);

    // The same 1s with WBL equal hold for 2 s, the weak cell too
    cycle(0, 1, 2, 16'hFFFF);
    cycle(0, 1, 3, 16'hFFFF);
    cycle(0, 0, 0, 16'hFFFF);
    #2000e6;
    cycle(1, 0, 3, 16'hFFFF);
    expect_word("row 3 after 2 s with WBL equal", 16'hFFFF);

    // A read and a write with both enables high: the write wins and DOUT keeps its value
    cycle(1, 1, 4, 16'h00FF);
    expect_word("DOUT after a write with RE high", 16'hFFFF);
    cycle(1, 0, 4, 16'h0000);
    expect_word("row 4 after that write", 16'h00FF);

    $display("weak_errors = %0d", errors);
    $finish;
  end

endmodule
