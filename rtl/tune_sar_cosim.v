// d_cosim shell of tune_sar: one input vector and one output vector, because vlnggen
// reorders separate ports.
`timescale 1ns / 1ps

module tune_sar_cosim (
    input  wire [2:0]  inputs,
    output wire [11:0] outputs
);

  tune_sar search (
      .clk(inputs[0]),
      .rst_n(inputs[1]),
      .cmp(inputs[2]),
      .code(outputs[5:0]),
      .done(outputs[6]),
      .cal_en(outputs[7]),
      .run(outputs[8]),
      .int_rst(outputs[9]),
      .rev(outputs[10]),
      .strobe(outputs[11])
  );

endmodule
