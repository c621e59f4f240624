// written by scolt/verilog.py from the typical Liberty; the cell has no input and so no path delay
`timescale 1ns/1ps

module tap_x1;
endmodule
