// written by scolt/verilog.py; path delays from the typical Liberty at 50 ps input slew and 10 fF load, and timing checks at 50 ps on every pin
`timescale 1ns/1ps

primitive dff_x1_state (IQ, D, CK);
  output IQ;
  input D, CK;
  reg IQ;

  table
    // D  CK   : state : next
       0  (01) : ?     : 0;
       1  (01) : ?     : 1;
       ?  (?0) : ?     : -;
      (??) ?   : ?     : -;
  endtable
endprimitive

module dff_x1 (D, CK, Q);
  input D;
  input CK;
  output Q;

  wire IQ;

  dff_x1_state next (IQ, D, CK);
  buf (Q, IQ);

  specify
    (posedge CK => (Q +: D)) = (0.2280, 0.2303);
    $setup(posedge D, posedge CK, 0.0018);
    $hold(posedge CK, posedge D, 0.0618);
    $setup(negedge D, posedge CK, 0.0408);
    $hold(posedge CK, negedge D, 0.0008);
    $width(posedge CK, 0.1726);
    $width(negedge CK, 0.1615);
  endspecify
endmodule
