module standin (CK,
    D,
    X0,
    VSS,
    VDD,
    VDDH);
 input CK;
 input D;
 output X0;
 inout VSS;
 inout VDD;
 inout VDDH;

 wire late;

 fill_2 FILLER_0_0 ();
 clock_x1 load (.CK(CK));
 late_x1 line (.A(D),
    .Y(late));
 drive_x1 out0 (.A(late),
    .X(X0));
endmodule
