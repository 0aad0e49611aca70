// ----------------------------------------------------------------------------
// tour.v  one register stage for each drawn row cell, with a little logic between
// ----------------------------------------------------------------------------
// Every pin of every drawn cell is on a net, so that the flow routes each one:
//   stage 1, gorvel__mbdfxtp4_1: din
//   stage 2, two gorvel__mbdfxtp2_1: each bit of stage 1 XORed with its neighbour
//   stage 3, gorvel__dfxtp_1: the parity of stage 2
module tour (
  input  wire       clk,
  input  wire [3:0] din,
  output wire [3:0] dout,
  output wire       parity
);
  wire [3:0] a, b, c;

  gorvel__mbdfxtp4_1 stage1 (
    .CLK(clk),
    .D0(din[0]), .D1(din[1]), .D2(din[2]), .D3(din[3]),
    .Q0(a[0]), .Q1(a[1]), .Q2(a[2]), .Q3(a[3])
  );

  assign b = a ^ {a[2:0], a[3]};

  gorvel__mbdfxtp2_1 stage2_low (
    .CLK(clk), .D0(b[0]), .D1(b[1]), .Q0(c[0]), .Q1(c[1])
  );
  gorvel__mbdfxtp2_1 stage2_high (
    .CLK(clk), .D0(b[2]), .D1(b[3]), .Q0(c[2]), .Q1(c[3])
  );

  assign dout = c;

  gorvel__dfxtp_1 stage3 (
    .CLK(clk), .D(^c), .Q(parity)
  );
endmodule
