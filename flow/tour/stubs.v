// ----------------------------------------------------------------------------
// stubs.v  black boxes of the drawn cells, for synthesis only
// ----------------------------------------------------------------------------
// The cells have no Liberty yet, so Yosys keeps them as they are instantiated and
// the flow places and routes them from their LEF. These stubs hold no function and
// no timing; they end when gorvel_views writes the cells' Verilog models.
(* blackbox *)
module gorvel__dfxtp_1 (input CLK, input D, output Q);
endmodule

(* blackbox *)
module gorvel__mbdfxtp2_1 (input CLK, input D0, input D1, output Q0, output Q1);
endmodule

(* blackbox *)
module gorvel__mbdfxtp4_1 (input CLK, input D0, input D1, input D2, input D3,
                           output Q0, output Q1, output Q2, output Q3);
endmodule
