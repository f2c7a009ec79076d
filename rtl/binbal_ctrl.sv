// binbal_ctrl: power-down sequencing for duty-cycled listening.
// pd follows the inverted listen request through one register, so the LNA is powered
// down whenever nobody listens and always during reset. After pd falls, a saturating
// counter counts clock periods, and ready rises once wake_cycles of them have passed.
// ready falls on the same edge that raises pd.
`timescale 1ns / 1ps

module binbal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       listen,
  input  logic [3:0] wake_cycles,
  output logic       pd,
  output logic       ready
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // next state
  logic       pd_next;
  logic [3:0] elapsed, elapsed_next;

  always_comb begin
    pd_next = !listen;
    if (pd_next || pd)
      elapsed_next = 4'd0;
    else if (elapsed != 4'hf)
      elapsed_next = elapsed + 4'd1;
    else
      elapsed_next = elapsed;
  end

  // state
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pd      <= 1'b1;
      elapsed <= 4'd0;
      ready   <= 1'b0;
    end else begin
      pd      <= pd_next;
      elapsed <= elapsed_next;
      ready   <= !pd_next && elapsed_next >= wake_cycles;
    end

endmodule
