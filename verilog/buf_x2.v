// written by scolt/verilog.py; path delays from the typical Liberty at 50 ps input slew and 10 fF load
`timescale 1ns/1ps

module buf_x2 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (0.0824, 0.0868);
  endspecify
endmodule
