`timescale 1ns/1ps
module tavac_control_reset_tb;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic comp = 1'b0;
  logic refine = 1'b0;
  logic sample, sample_top, comp_clk, done;
  logic [8:0] hi, lo;
  logic hit, lot;
  logic [11:0] data;

  tavac_control dut (.*);

  always #25 clk = ~clk;

  // unknown bits
  // outputs are read in both clock phases during the first microsecond of
  // power-down, and a bit counts once however often it is seen unknown.
  logic [35:0] outputs, unknown = '0;

  assign outputs = {sample, sample_top, comp_clk, done, hi, lo, hit, lot, data};

  initial begin
    #60;
    repeat (38) begin
      #25;
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
    end
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
