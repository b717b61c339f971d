// Reset test of tune_sar: every output must be known while rst_n is low and after its release.
`timescale 1ns / 1ps

module tb_reset;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp = 1'bx;
  logic [5:0] code;
  logic done, cal_en, run, int_rst, rev, strobe;
  int unknowns = 0;
  int samples = 0;

  tune_sar dut (.*);

  always #5 clk = ~clk;

  // The comparator is left unknown until the first strobe, as it is at power-up.
  task automatic sample();
    samples++;
    if ((^{code, done, cal_en, run, int_rst, rev, strobe}) === 1'bx) begin
      unknowns++;
      $display("unknown output at %0t: code %b done %b cal_en %b run %b int_rst %b rev %b strobe %b",
               $time, code, done, cal_en, run, int_rst, rev, strobe);
    end
  endtask

  // rst_n falls from unknown before the first clock edge, as at power-up.
  initial begin
    #0.1 rst_n = 1'b0;
    #0.9 sample();
    repeat (4) begin
      @(negedge clk);
      sample();
    end
    #2 rst_n = 1'b1;
    repeat (100) begin
      @(negedge clk);
      if (dut.strobe) cmp = 1'b1;
      sample();
    end
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
