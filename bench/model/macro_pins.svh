// PINS
// The model's pins and one 10 ns cycle, inputs set half a cycle before the rising edge.
// Included inside a bench module.
  logic        clock = 0;
  logic [3:0]  address = 0;
  logic        read = 0;
  logic        write = 0;
  logic [15:0] data = 0;
  logic        test = 0;
  logic [15:0] out;
  real vdd, vddh, vneg, vref, vss, reference_step;

  phegainram macro (
    .CLK(clock), .ADDR(address), .RE(read), .WE(write), .DIN(data), .TM(test), .DOUT(out),
    .VDD(vdd), .VDDH(vddh), .VNEG(vneg), .VREF(vref), .VSS(vss)
  );

  task automatic cycle(input logic read_enable, input logic write_enable, input int row,
                       input logic [15:0] word);
    read = read_enable;
    write = write_enable;
    address = row;
    data = word;
    #5 clock = 1;
    #5 clock = 0;
  endtask
