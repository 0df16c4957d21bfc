// cells_chain.v   two inverters, a buffer, a fill cell and an assigned port

module chain (a,
    y,
    VDD,
    VSS);
 input a;
 output y;
 inout VDD;
 inout VSS;

 wire \mid[0] ;
 wire y_inner;

 inv_1 \first$inv  (.A(a),
    .Y(\mid[0] ),
    .VDD(VDD),
    .VSS(VSS));
 inv_1 second (.A(\mid[0] ),
    .Y(y_inner),
    .VDD(VDD),
    .VSS(VSS));
 fill_1 FILLER_0_0 (.VDD(VDD),
    .VSS(VSS));
 buf_1 third (.A(y_inner),
    .VDD(VDD),
    .VSS(VSS));
 assign y = y_inner;
endmodule
