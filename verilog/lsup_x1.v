// written by scolt/verilog.py; path delays from the typical Liberty at 50 ps input slew and 10 fF load
`timescale 1ns/1ps

module lsup_x1 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (0.2521, 0.8566);
  endspecify
endmodule
