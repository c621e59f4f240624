// written by scolt/verilog.py; path delays from the typical Liberty at 50 ps input slew and 10 fF load
`timescale 1ns/1ps

module inv_x4 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.0334, 0.0300);
  endspecify
endmodule
