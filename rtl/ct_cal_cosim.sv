// one input and one output vector for ngspice d_cosim, which reorders ports
// din = {rst_n, en, clk_ref, clk}, dout = {fail, done, code[5:0]}
module ct_cal_cosim #(
  parameter int TARGET = 64,   // half periods in the window
  parameter int WINDOW = 1,    // reference periods
  parameter int FALLBACK = 22  // typical trim code
) (
  input  logic [3:0] din,
  output logic [7:0] dout
);

  logic [5:0] code;
  logic done, fail;

  ct_cal cal (
    .clk(din[0]),
    .rst_n(din[3]),
    .en(din[2]),
    .clk_ref(din[1]),
    .target(18'(TARGET)),
    .window(8'(WINDOW)),
    .fallback(6'(FALLBACK)),
    .track(1'b0),
    .interval(8'd0),
    .code(code),
    .done(done),
    .fail(fail)
  );

  assign dout = {fail, done, code};

endmodule
