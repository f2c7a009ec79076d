// binbal_ctrl behind one input and one output vector, for d_cosim
`timescale 1ns / 1ps

module listen_ctrl (
  input  logic [6:0] inputs,
  output logic [1:0] outputs
);

  logic pd, ready;

  // d_cosim hands over bits MSB first, so the deck lists clk first
  binbal_ctrl ctrl (
    .clk         (inputs[6]),
    .rst_n       (inputs[5]),
    .listen      (inputs[4]),
    .wake_cycles (inputs[3:0]),
    .pd          (pd),
    .ready       (ready)
  );

  // pd leaves inverted, because d_cosim outputs start at 0 and the deck takes its operating
  // point in power-down
  assign outputs = {!pd, ready};

endmodule
