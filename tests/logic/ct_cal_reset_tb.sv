`timescale 1ps / 1ps

module ct_cal_reset_tb;

  localparam int OSCILLATOR_HALF = 15_625;
  localparam int REFERENCE_HALF = 500_000;

  // the instances start unknown, and only the clocks have initial values
  logic clk = 1'b0;
  logic clk_ref = 1'b0;
  logic rst_n;
  logic [5:0] code_disabled, code_enabled;
  logic done_disabled, done_enabled;
  logic fail_disabled, fail_enabled;

  int unknown_outputs = 0;

  ct_cal disabled (
    .clk(clk),
    .rst_n(rst_n),
    .en(1'b0),
    .clk_ref(clk_ref),
    .target(18'd2048),
    .window(8'd32),
    .fallback(6'd22),
    .track(1'b1),
    .interval(8'd64),
    .code(code_disabled),
    .done(done_disabled),
    .fail(fail_disabled)
  );

  ct_cal enabled (
    .clk(clk),
    .rst_n(rst_n),
    .en(1'b1),
    .clk_ref(clk_ref),
    .target(18'd2048),
    .window(8'd32),
    .fallback(6'd22),
    .track(1'b1),
    .interval(8'd64),
    .code(code_enabled),
    .done(done_enabled),
    .fail(fail_enabled)
  );

  always #(OSCILLATOR_HALF) clk = !clk;
  always #(REFERENCE_HALF) clk_ref = !clk_ref;

  function automatic int unknown_bits(input logic [7:0] outputs);
    int count = 0;
    for (int i = 0; i < 8; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic check(input string moment);
    int disabled_unknown, enabled_unknown;
    disabled_unknown = unknown_bits({fail_disabled, done_disabled, code_disabled});
    enabled_unknown = unknown_bits({fail_enabled, done_enabled, code_enabled});
    unknown_outputs += disabled_unknown + enabled_unknown;
    $display("en low, %s: code %0d, done %0d, fail %0d, %0d unknown bits", moment, code_disabled, done_disabled,
             fail_disabled, disabled_unknown);
    $display("en high, %s: code %0d, done %0d, fail %0d, %0d unknown bits", moment, code_enabled, done_enabled,
             fail_enabled, enabled_unknown);
  endtask

  initial begin
    // clock running on unknown state, then reset
    rst_n = 1'b1;
    repeat (8) @(posedge clk);
    rst_n = 1'b0;
    repeat (8) @(posedge clk);
    check("in reset");

    rst_n = 1'b1;
    repeat (16) @(posedge clk);
    check("after reset");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
