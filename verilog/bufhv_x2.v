// written by scolt/verilog.py; path delays from the typical Liberty at 50 ps input slew and 10 fF load
`timescale 1ns/1ps

module bufhv_x2 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (0.1700, 0.1886);
  endspecify
endmodule
