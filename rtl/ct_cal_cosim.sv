// one input and one output vector for ngspice d_cosim, which reorders ports
// din = {rst_n, en, clk_ref, clk}, dout = {done, code[5:0]}
module ct_cal_cosim #(
  parameter int TARGET = 64,  // half periods in the window
  parameter int WINDOW = 1   // reference periods
) (
  input  logic [3:0] din,
  output logic [6:0] dout
);

  logic [5:0] code;
  logic done;

  ct_cal cal (
    .clk(din[0]),
    .rst_n(din[3]),
    .en(din[2]),
    .clk_ref(din[1]),
    .target(18'(TARGET)),
    .window(8'(WINDOW)),
    .code(code),
    .done(done)
  );

  assign dout = {done, code};

endmodule
