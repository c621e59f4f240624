// written by scolt/verilog.py; path delays from the typical Liberty at 50 ps input slew and 10 fF load
`timescale 1ns/1ps

module inv_x1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.0585, 0.0497);
  endspecify
endmodule
