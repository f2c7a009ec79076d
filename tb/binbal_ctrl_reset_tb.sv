// Reset test of binbal_ctrl: known outputs under reset with unknown or random inputs
`timescale 1ns / 1ps

module binbal_ctrl_reset_tb;

  localparam real PERIOD = 10.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       listen;
  logic       low_gain;
  logic [3:0] wake_cycles;
  wire        pd;
  wire        lowgain;
  wire        ready;

  binbal_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .listen(listen),
    .low_gain(low_gain),
    .wake_cycles(wake_cycles),
    .pd(pd),
    .lowgain(lowgain),
    .ready(ready)
  );

  always #(PERIOD / 2) clk = !clk;

  // checks
  // A sample counts when pd, lowgain or ready is X or Z, or, while reset holds, is not
  // at its reset value (pd high, lowgain low, ready low).
  integer unknown_outputs = 0;
  integer samples = 0;
  logic   in_reset;

  // Icarus 13 gives $isunknown({1'b1, 1'b0}) as 1, so each bit is compared instead.
  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic sample(input string where);
    samples = samples + 1;
    if (!known(pd) || !known(lowgain) || !known(ready)
        || (in_reset && (pd !== 1'b1 || lowgain !== 1'b0 || ready !== 1'b0))) begin
      unknown_outputs = unknown_outputs + 1;
      if (unknown_outputs <= 20)
        $display("%t %s: pd=%b lowgain=%b ready=%b", $time, where, pd, lowgain, ready);
    end
  endtask

  always @(negedge clk) if (in_reset !== 1'bx) sample(in_reset ? "in reset" : "after reset");

  // stimulus
  integer seed = 7321;
  integer round;

  task automatic random_inputs;
    listen      = $random(seed);
    low_gain    = $random(seed);
    wake_cycles = $random(seed);
  endtask

  initial begin
    // power-up: reset and every input unknown
    in_reset    = 1'bx;
    rst_n       = 1'bx;
    listen      = 1'bx;
    low_gain    = 1'bx;
    wake_cycles = 4'bxxxx;
    #13 rst_n = 1'b0;
    #1 in_reset = 1'b1;
    sample("reset asserted");
    repeat (6) @(posedge clk);

    // inputs random while reset holds
    repeat (8) begin
      @(posedge clk);
      #1 random_inputs();
    end

    // release between edges, then random known inputs
    for (round = 0; round < 4; round = round + 1) begin
      #(3 + round) rst_n = 1'b1;
      in_reset = 1'b0;
      repeat (30) begin
        @(posedge clk);
        #1 listen = $random(seed);
        low_gain = $random(seed);
      end

      // asserted again mid-operation, with the inputs unknown
      #2 rst_n = 1'b0;
      listen      = 1'bx;
      low_gain    = 1'bx;
      wake_cycles = 4'bxxxx;
      #1 in_reset = 1'b1;
      sample("reset asserted");
      repeat (4) @(posedge clk);
      #1 random_inputs();
    end

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
