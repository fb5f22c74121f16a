`timescale 1fs / 1fs

// behavioural view of the cold_tick macro with ct_cal, for simulation only
module cold_tick #(
  parameter string CORNER = "tt",  // tt, slow or fast
  parameter longint START_DELAY = 64'd1_000_000_000  // en to the start of the first period, in fs
) (
  input  logic        en,
  input  logic        rst_n,
  input  logic        clk_ref,
  input  logic [17:0] target,
  input  logic [7:0]  window,
  input  logic [5:0]  fallback,
  input  logic        track,
  input  logic [7:0]  interval,
  output logic        clk_out,
  output logic [5:0]  code,
  output logic        done,
  output logic        fail
);

`include "cold_tick_periods.svh"

  // period table in ps, which a testbench may overwrite while en is low
  real period_ps [0:63];

  // frequency scale over the table, which a testbench may change at any time
  real frequency_scale = 1.0;

  // low and high times in fs, made again at each start and scale change
  longint low_time [0:63];
  longint high_time [0:63];

  function automatic void convert();
    real period;
    if (!(frequency_scale > 0.0)) $fatal(1, "cold_tick: frequency scale %g", frequency_scale);
    foreach (period_ps[c]) begin
      period = period_ps[c] * 1000.0 / frequency_scale;
      if (!(period >= 2.0)) $fatal(1, "cold_tick: period of code %0d at scale %g is %g fs", c, frequency_scale, period);
      low_time[c] = longint'(period) / 2;
      high_time[c] = longint'(period) - low_time[c];
    end
  endfunction

  task automatic use_corner(input string corner);
    foreach (period_ps[c]) period_ps[c] = corner_period_ps(corner, c);
    if (period_ps[0] <= 0.0) $fatal(1, "cold_tick: no period table for corner %s", corner);
  endtask

  always @(frequency_scale) if (en === 1'b1) convert();

  ct_cal calibration (
    .clk(clk_out),
    .rst_n(rst_n),
    .en(en),
    .clk_ref(clk_ref),
    .target(target),
    .window(window),
    .fallback(fallback),
    .track(track),
    .interval(interval),
    .code(code),
    .done(done),
    .fail(fail)
  );

  // oscillator: en low stops it at once with clk_out low, as it resets the core's timing nodes.
  // an unknown code, before the first reset, gives an unknown clock
  initial begin
    use_corner(CORNER);
    forever begin
      clk_out = 1'b0;
      wait (en === 1'b1);
      convert();
      fork
        begin
          #(START_DELAY);
          forever begin
            if ($isunknown(code)) begin
              clk_out = 1'bx;
              wait (!$isunknown(code));
              clk_out = 1'b0;
            end
            #(low_time[code]) clk_out = 1'b1;
            #(high_time[code]) clk_out = 1'b0;
          end
        end
        wait (en !== 1'b1);
      join_any
      disable fork;
    end
  end

endmodule
