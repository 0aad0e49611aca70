// ----------------------------------------------------------------------------
// capture_bench.v  captures on each bit of a gorvel__mbdfxtp2_1 model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module capture_bench;
  reg CLK = 0, D0 = 0, D1 = 0;
  wire Q0, Q1;
  integer errors = 0;

`ifdef USE_POWER_PINS
  gorvel__mbdfxtp2_1 dut (.CLK(CLK), .D0(D0), .D1(D1), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1), .Q0(Q0), .Q1(Q1));
`else
  gorvel__mbdfxtp2_1 dut (.CLK(CLK), .D0(D0), .D1(D1), .Q0(Q0), .Q1(Q1));
`endif

  task check_outputs(input [1:0] q, input [8*32-1:0] what);
    if ({Q1, Q0} !== q) begin
      $display("FAIL at %0t ps, %0s: Q1 Q0 = %b%b, expected %b", $time, what, Q1, Q0, q);
      errors = errors + 1;
    end
  endtask

  initial begin
    // each bit takes its own D
    D0 = 1; D1 = 0;
    #10 CLK = 1;
    #1 check_outputs(2'b01, "D0 = 1, D1 = 0 taken");
    #4 CLK = 0; D0 = 0; D1 = 1;
    #5 CLK = 1;
    #1 check_outputs(2'b10, "D0 = 0, D1 = 1 taken");
    #4 CLK = 0; D0 = 1; D1 = 1;
    #5 CLK = 1;
    #1 check_outputs(2'b11, "both 1 taken");
    #1 D0 = 0; D1 = 0;
    #1 check_outputs(2'b11, "held while CLK is high");
    #2 CLK = 0;
    #1 check_outputs(2'b11, "held on a falling CLK");
    #4 CLK = 1;
    #1 check_outputs(2'b00, "both 0 taken");
    #4 CLK = 0;

`ifdef TIMED
    // specify delays of the case tables: Q0 rises 0.312 and falls 0.212 ns after CLK,
    // Q1 rises 0.412 and falls 0.362
    D0 = 0; D1 = 1;
    #5 CLK = 1;
    #0.2 check_outputs(2'b00, "before Q0 and Q1 move");
    #0.2 check_outputs(2'b00, "Q1 not yet risen");
    #0.02 check_outputs(2'b10, "Q1 risen");
    #4.58 CLK = 0; D0 = 1; D1 = 0;
    #5 CLK = 1;
    #0.3 check_outputs(2'b10, "Q0 not yet risen");
    #0.02 check_outputs(2'b11, "Q0 risen, Q1 not yet fallen");
    #0.05 check_outputs(2'b01, "Q1 fallen");
    #4.63 CLK = 0; D0 = 0;
    #5 CLK = 1;
    #0.2 check_outputs(2'b01, "Q0 not yet fallen");
    #0.02 check_outputs(2'b00, "Q0 fallen");
    #4.78 CLK = 0;
`endif

    if (errors == 0) $display("PASS");
    $finish;
  end
endmodule
