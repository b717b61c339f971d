// Self-checking testbench of tune_sar around a behavioural model of the calibration loop.
`timescale 1ns / 1ps

module tb_tune_sar;

  localparam real PERIOD = 10.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp = 1'b0;
  logic [5:0] code;
  logic done, cal_en, run, int_rst, rev, strobe;

  int failures = 0;
  int cases = 0;

  tune_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Loop model
  // The replica leg carries half an LSB less than the main leg, so the comparator asks for a
  // higher code while code - 0.5 lies below the target. Controls are retimed by one cycle, as
  // the loop does, and the comparator latches in the strobe cycle.
  real target;
  logic run_q, reset_q, rev_q, strobe_q;
  always_ff @(posedge clk) {run_q, reset_q, rev_q, strobe_q} <= {run, int_rst, rev, strobe};
  always_ff @(posedge clk) if (strobe_q) cmp <= (real'(code) - 0.5) < target;

  function automatic int nearest(real value);
    int rounded;
    rounded = $rtoi(value + 0.5 + 64.0) - 64;
    if (rounded < 0) return 0;
    if (rounded > 63) return 63;
    return rounded;
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL target %0.3f: %s", target, what);
    end
  endtask

  // One calibration from reset release to done
  task automatic calibrate(input real value);
    int cycles, integrate, strobes, resets;
    logic strobe_seen;
    logic [7:0] pattern;
    target = value;
    cases++;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    check(code == 6'd32, "code is not 32 in reset");
    check(cal_en && !done, "loop is not powered in reset");
    check(!run && int_rst, "phases run or integrator free in reset");
    #(PERIOD / 4) rst_n = 1'b1;
    cycles = 0;
    integrate = 0;
    strobes = 0;
    resets = 0;
    pattern = '0;
    strobe_seen = 1'b0;
    while (!done && cycles < 200) begin
      @(posedge clk);
      #(PERIOD / 10);
      cycles++;
      if (done) break;
      check(cal_en, "loop not powered during the search");
      if (strobe_q && !strobe_seen) begin
        strobes++;
        check(integrate == 8, $sformatf("strobe after %0d integrate cycles", integrate));
        check(pattern == 8'b0110_0110, $sformatf("drive order %b", pattern));
        integrate = 0;
        pattern = '0;
      end
      strobe_seen = strobe_q;
      if (reset_q && cycles >= 3) resets++;
      check(run_q || cycles < 3, "phases stopped during the search");
      if (run_q && !reset_q && !strobe_q) begin
        pattern = {pattern[6:0], rev_q};
        integrate++;
      end
      check(!(reset_q && strobe_q), "strobe during integrator reset");
    end
    check(cycles == 75, $sformatf("done after %0d cycles", cycles));
    check(strobes == 6, $sformatf("%0d strobes", strobes));
    check(resets == 12, $sformatf("%0d reset cycles", resets));
    check(!cal_en, "loop still powered after done");
    check(int'(code) == nearest(value), $sformatf("code %0d, nearest %0d", code, nearest(value)));
    repeat (5) @(posedge clk);
    check(done && int'(code) == nearest(value), "code or done not held");
  endtask

  initial begin
    real values[$];
    values = '{-3.0, 0.0, 0.3, 0.6, 1.4, 1.6, 15.49, 15.51, 26.8, 31.4, 31.6, 32.0, 32.5001, 47.7, 62.4, 62.6, 63.0, 70.0};
    for (int index = 0; index < 64; index++) values.push_back(index + 0.25);
    foreach (values[index]) calibrate(values[index]);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
