// binbal_ctrl: power-down and gain sequencing for duty-cycled listening.
// listen and low_gain are asynchronous requests, each taken through its own two-flop
// synchroniser. pd follows the inverted listen request and lowgain the low_gain request,
// one register after the synchronisers. A saturating counter restarts whenever pd is high,
// pd falls or lowgain moves, and ready is held low until it has counted wake_cycles
// periods (at least one), so ready never rises on the edge that releases pd or changes the gain.
`timescale 1ns / 1ps

module binbal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       listen,
  input  logic       low_gain,
  input  logic [3:0] wake_cycles,
  output logic       pd,
  output logic       lowgain,
  output logic       ready
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // request synchronisers
  // Only the second flop of each pair fans out, so every register below sees one
  // resolved value of a request.
  logic listen_first, listen_synced;
  logic low_gain_first, low_gain_synced;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      listen_first    <= 1'b0;
      listen_synced   <= 1'b0;
      low_gain_first  <= 1'b0;
      low_gain_synced <= 1'b0;
    end else begin
      listen_first    <= listen;
      listen_synced   <= listen_first;
      low_gain_first  <= low_gain;
      low_gain_synced <= low_gain_first;
    end

  // next state
  logic       pd_next;
  logic       lowgain_next;
  logic [3:0] elapsed, elapsed_next;

  always_comb begin
    pd_next      = !listen_synced;
    lowgain_next = low_gain_synced;
    if (pd_next || pd || lowgain_next != lowgain)
      elapsed_next = 4'd0;
    else if (elapsed != 4'hf)
      elapsed_next = elapsed + 4'd1;
    else
      elapsed_next = elapsed;
  end

  // state
  // wake_cycles = 0 waits one period like wake_cycles = 1, because ready would otherwise
  // rise on the edge that releases pd and reach its pin before PD does.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pd      <= 1'b1;
      lowgain <= 1'b0;
      elapsed <= 4'd0;
      ready   <= 1'b0;
    end else begin
      pd      <= pd_next;
      lowgain <= lowgain_next;
      elapsed <= elapsed_next;
      ready   <= !pd_next && elapsed_next != 4'd0 && elapsed_next >= wake_cycles;
    end

endmodule
