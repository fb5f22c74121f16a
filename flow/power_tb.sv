`timescale 1ps / 1ps

module power_tb;

  localparam int OSCILLATOR_HALF = 15_625;
  localparam int REFERENCE_HALF = 500_000;
  localparam longint SEARCH_LIMIT = 2_000_000_000;

  logic clk = 1'b0;
  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  wire [5:0] code;
  wire done, fail;
  longint start;

  ct_cal dut (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .clk_ref(clk_ref),
    .target(18'd2048),
    .window(8'd32),
    .fallback(6'd22),
    .track(1'b1),
    .interval(8'd64),
    .code(code),
    .done(done),
    .fail(fail)
  );

  // the clock stays at 32 MHz whatever the code, so every window counts alike and the search ends
  // on the fallback, with its windows and steps run as in a real search
  always #(OSCILLATOR_HALF) clk = !clk;
  always #(REFERENCE_HALF) clk_ref = !clk_ref;

  // the dump reaches into the cells, because OpenSTA annotates a gate-level VCD by pin names
  initial begin
    repeat (8) @(posedge clk);
    rst_n = 1'b1;
    repeat (8) @(posedge clk);
    @(negedge clk);
    en = 1'b1;
    start = $time;
    $dumpfile("search.vcd");
    $dumpvars(2, dut);

    fork
      wait (done === 1'b1);
      #(SEARCH_LIMIT);
    join_any
    if (done !== 1'b1) $fatal(1, "no done within %0d ps of en rising", SEARCH_LIMIT);
    $display("search_ps = %0d", $time - start);
    $finish;
  end

endmodule
