// binbal_ctrl behind one input and one output vector, for d_cosim
`timescale 1ns / 1ps

module listen_ctrl (
  input  logic [7:0] inputs,
  output logic [2:0] outputs
);

  logic pd, lowgain, ready;

  // d_cosim hands over bits MSB first, so the deck lists clk first
  binbal_ctrl ctrl (
    .clk         (inputs[7]),
    .rst_n       (inputs[6]),
    .listen      (inputs[5]),
    .low_gain    (inputs[4]),
    .wake_cycles (inputs[3:0]),
    .pd          (pd),
    .lowgain     (lowgain),
    .ready       (ready)
  );

  // pd leaves inverted, because d_cosim outputs start at 0 and the deck takes its operating
  // point in power-down
  assign outputs = {!pd, ready, lowgain};

endmodule
