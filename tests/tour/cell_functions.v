// ----------------------------------------------------------------------------
// cell_functions.v  the drawn cells' functions, for the tour bench only
// ----------------------------------------------------------------------------
// Written from cells/CELL.func (rising-edge D flip-flops, one per bit), with no
// timing and no power pins. They stand in until gorvel_views writes the cells'
// Verilog models from the same files with their specify blocks.
`timescale 1ns / 1ps
module gorvel__dfxtp_1 (input CLK, input D, output reg Q);
  always @(posedge CLK) Q <= D;
endmodule

module gorvel__mbdfxtp2_1 (input CLK, input D0, input D1, output reg Q0, output reg Q1);
  always @(posedge CLK) {Q1, Q0} <= {D1, D0};
endmodule

module gorvel__mbdfxtp4_1 (input CLK, input D0, input D1, input D2, input D3,
                           output reg Q0, output reg Q1, output reg Q2, output reg Q3);
  always @(posedge CLK) {Q3, Q2, Q1, Q0} <= {D3, D2, D1, D0};
endmodule
