// written by scolt/verilog.py; path delays from the typical Liberty at 50 ps input slew and 10 fF load, and timing checks at 50 ps on every pin
`timescale 1ns/1ps

primitive dff2_x1_state (Q, D, CK);
  output Q;
  input D, CK;
  reg Q;

  table
    // D  CK   : state : next
       0  (01) : ?     : 0;
       1  (01) : ?     : 1;
       ?  (?0) : ?     : -;
      (??) ?   : ?     : -;
  endtable
endprimitive

module dff2_x1 (D0, D1, CK, Q0, Q1);
  input D0;
  input D1;
  input CK;
  output Q0;
  output Q1;

  wire IQ0, IQ1;

  dff2_x1_state next0 (IQ0, D0, CK);
  dff2_x1_state next1 (IQ1, D1, CK);
  buf (Q0, IQ0);
  buf (Q1, IQ1);

  specify
    (posedge CK => (Q0 +: D0)) = (0.2831, 0.2498);
    (posedge CK => (Q1 +: D1)) = (0.2831, 0.2498);
    $setuphold(posedge CK, posedge D0, -0.0317, 0.0906);
    $setup(negedge D0, posedge CK, 0.0326);
    $hold(posedge CK, negedge D0, 0.0063);
    $setuphold(posedge CK, posedge D1, -0.0317, 0.0906);
    $setup(negedge D1, posedge CK, 0.0326);
    $hold(posedge CK, negedge D1, 0.0063);
    $width(posedge CK, 0.1838);
    $width(negedge CK, 0.1949);
  endspecify
endmodule
