// ----------------------------------------------------------------------------
// tour_tb.v  the tour block against its own reference over fixed-seed vectors
// ----------------------------------------------------------------------------
// Each cycle drives a new din from $random with a fixed seed. The reference runs the
// three stages of rtl/tour.v in behavioural Verilog; from the fourth edge on, dout and
// parity must equal it after every rising edge.
`timescale 1ns / 1ps
module tour_tb;
  localparam integer VECTORS = 200;
  reg        clk = 1'b0;
  reg  [3:0] din = 4'd0;
  wire [3:0] dout;
  wire       parity;
  integer    seed = 20261220;
  integer    cycle, errors = 0, compared = 0;

  tour dut (.clk(clk), .din(din), .dout(dout), .parity(parity));

  // the reference pipeline
  reg [3:0] a, c;
  reg       p;
  always @(posedge clk) begin
    a <= din;
    c <= a ^ {a[2:0], a[3]};
    p <= ^c;
  end

  always #5 clk = ~clk;

  initial begin
    for (cycle = 0; cycle < VECTORS; cycle = cycle + 1) begin
      @(negedge clk);
      if (cycle >= 4) begin
        compared = compared + 1;
        if (dout !== c || parity !== p) begin
          errors = errors + 1;
          if (errors <= 10)
            $display("tour_tb: cycle %0d: dout %b parity %b, the reference gives %b %b", cycle, dout, parity, c, p);
        end
      end
      din = $random(seed);
    end
    $display("tour_tb: %0d vectors compared, %0d mismatches", compared, errors);
    if (errors != 0 || compared != VECTORS - 4) $fatal(1, "tour_tb: FAIL");
    $display("tour_tb: PASS");
    $finish;
  end
endmodule
