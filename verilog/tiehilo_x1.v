// written by scolt/verilog.py from the typical Liberty; the cell has no input and so no path delay
`timescale 1ns/1ps

module tiehilo_x1 (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
