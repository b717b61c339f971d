// Start-up bandwidth calibration of NOWLIP.
// While rst_n is low the calibration loop is powered with its phases stopped and code 32
// applied. After rst_n is released and synchronised, the search decides one bit every 12
// reference cycles, most significant first: 2 cycles with the integrator in reset, 8 cycles of
// integration with the drive reversed in the order + - - + + - - +, 1 strobe cycle and 1 decide
// cycle, in both of which the integrator holds. A comparator result of 1 means the replica is
// slower than the switched-capacitor resistor, so the trial bit is kept. The loop is powered
// down and done is raised 75 cycles after rst_n rises, and the code is then held until the
// next reset.
//
// The phase controls (run, int_rst, rev, strobe) change on the falling edge and carry the
// values of the cycle that follows. The loop latches them in the gap before phi1, so the
// reversal and the commutation move between packets whatever the delay of this logic, and the
// half of Cs that charges on phi2 already sees the next cycle's polarity.

`timescale 1ns / 1ps

module tune_sar #(
    parameter int BITS = 6,
    parameter int SETTLE = 2,
    parameter int INTEGRATE = 8
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            cmp,
    output logic [BITS-1:0] code,
    output logic            done,
    output logic            cal_en,
    output logic            run,
    output logic            int_rst,
    output logic            rev,
    output logic            strobe
);

  localparam int STROBE = SETTLE + INTEGRATE;
  localparam int DECIDE = STROBE + 1;
  localparam int PHASES = DECIDE + 1;
  // Integrator held in reset, phases stopped
  localparam logic [3:0] IDLE_CONTROLS = 4'b0100;

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    HOLD
  } state_t;

  state_t state;
  logic [1:0] sync;
  logic [$clog2(PHASES)-1:0] phase;
  logic [$clog2(BITS)-1:0] bit_index;
  logic last_phase, last_bit;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= '0;
    else sync <= {sync[0], 1'b1};
  end

  // The loop is powered in reset too, so its references and virtual grounds have settled
  // before the first bit. It is switched off when done rises.
  assign cal_en = ~done;

  // Drive polarity of each integrate cycle: + - - + + - - +
  function automatic logic reversed(input logic [1:0] cycle);
    return cycle[0] ^ cycle[1];
  endfunction

  // Controls of one phase of a bit, as {run, int_rst, rev, strobe}
  function automatic logic [3:0] controls(input int step);
    logic run_step, reset_step, rev_step, strobe_step;
    run_step = 1'b1;
    reset_step = step < SETTLE;
    rev_step = step >= SETTLE && step < STROBE && reversed(2'(step - SETTLE));
    strobe_step = step >= STROBE;
    return {run_step, reset_step, rev_step, strobe_step};
  endfunction

  assign last_phase = phase == ($clog2(PHASES))'(DECIDE);
  assign last_bit = bit_index == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      phase <= '0;
      bit_index <= ($clog2(BITS))'(BITS - 1);
      code <= BITS'(1) << (BITS - 1);
      done <= 1'b0;
    end else begin
      case (state)
        IDLE: if (sync[1]) state <= SEARCH;

        SEARCH: begin
          if (last_phase) begin
            phase <= '0;
            if (!cmp) code[bit_index] <= 1'b0;
            if (last_bit) begin
              state <= HOLD;
              done <= 1'b1;
            end else begin
              code[bit_index-1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
            end
          end else begin
            phase <= phase + 1'b1;
          end
        end

        default: state <= HOLD;
      endcase
    end
  end

  // Controls of the next cycle, on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) {run, int_rst, rev, strobe} <= IDLE_CONTROLS;
    else if (state == IDLE && sync[1]) {run, int_rst, rev, strobe} <= controls(0);
    else if (state != SEARCH) {run, int_rst, rev, strobe} <= IDLE_CONTROLS;
    else if (!last_phase) {run, int_rst, rev, strobe} <= controls(int'(phase) + 1);
    else if (!last_bit) {run, int_rst, rev, strobe} <= controls(0);
    else {run, int_rst, rev, strobe} <= IDLE_CONTROLS;
  end

endmodule
