// Self-checking testbench of binbal_ctrl against its own reference model
`timescale 1ns / 1ps

module binbal_ctrl_tb;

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

  // reference model
  // The model counts edges since rst_n rose and quiet periods with plain integers, and
  // takes the pins' rules literally. A request reaches pd and lowgain on the second
  // active edge after the one that first sampled it. ready needs wake_cycles quiet
  // periods, and at least one, where a quiet period is one in which pd stayed low and
  // lowgain kept its value. It shares no state with the DUT.
  integer released_edges;
  integer quiet_periods;
  logic   listen_heard, listen_heard_before;
  logic   low_gain_heard, low_gain_heard_before;
  logic   model_pd;
  logic   model_lowgain;
  logic   model_ready;
  integer wake_needed;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      released_edges        = 0;
      quiet_periods         = 0;
      listen_heard          = 1'b0;
      listen_heard_before   = 1'b0;
      low_gain_heard        = 1'b0;
      low_gain_heard_before = 1'b0;
      model_pd              = 1'b1;
      model_lowgain         = 1'b0;
      model_ready           = 1'b0;
    end else if (released_edges < 2) begin
      released_edges = released_edges + 1;
    end else begin
      if (!listen_heard_before || model_pd || low_gain_heard_before != model_lowgain)
        quiet_periods = 0;
      else
        quiet_periods = quiet_periods + 1;
      model_pd      = !listen_heard_before;
      model_lowgain = low_gain_heard_before;
      wake_needed   = wake_cycles == 0 ? 1 : wake_cycles;
      model_ready   = !model_pd && quiet_periods >= wake_needed;

      listen_heard_before   = listen_heard;
      low_gain_heard_before = low_gain_heard;
      listen_heard          = listen;
      low_gain_heard        = low_gain;
    end

  // checks against the model
  integer failures = 0;
  integer checks = 0;

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= 20) $display("%t %s", $time, message);
  endtask

  task automatic check(input string where);
    checks = checks + 1;
    if (pd !== model_pd || lowgain !== model_lowgain || ready !== model_ready)
      fail($sformatf("%s wake_cycles=%0d: pd=%b lowgain=%b ready=%b, expected pd=%b lowgain=%b ready=%b",
                     where, wake_cycles, pd, lowgain, ready, model_pd, model_lowgain, model_ready));
    if (ready === 1'b1 && pd !== 1'b0) fail("ready high while pd is not low");
  endtask

  always @(negedge clk) check("cycle");

  // order of the edges
  // Samples are taken at both clock edges. A posedge sample shows the outputs just before
  // the edge and a negedge sample those after it, so two outputs that move on the same
  // edge both change between two samples.
  logic   pd_sampled = 1'b1;
  logic   lowgain_sampled = 1'b0;
  logic   ready_sampled = 1'b0;
  logic   gain_moved = 1'b0;
  integer ready_rises[16];
  integer gain_returns[16];

  task automatic order(input string where);
    if (ready === 1'b1 && !ready_sampled && pd_sampled !== 1'b0)
      fail($sformatf("%s: ready rose before pd had fallen", where));
    if (ready === 1'b1 && lowgain !== lowgain_sampled)
      fail($sformatf("%s: ready high while lowgain moved", where));
    if (pd === 1'b0 && lowgain !== lowgain_sampled) gain_moved = 1'b1;
    if (pd !== 1'b0) gain_moved = 1'b0;
    if (ready === 1'b1 && !ready_sampled) begin
      ready_rises[wake_cycles] = ready_rises[wake_cycles] + 1;
      if (gain_moved) gain_returns[wake_cycles] = gain_returns[wake_cycles] + 1;
      gain_moved = 1'b0;
    end
    pd_sampled      = pd;
    lowgain_sampled = lowgain;
    ready_sampled   = (ready === 1'b1);
  endtask

  always @(posedge clk) order("before the rising edge");
  always @(negedge clk) order("after the rising edge");

  // stimulus
  // The requests and wake_cycles change just after the rising edge, as from a register.
  integer seed = 20240611;

  task automatic cycles(input integer count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic listen_pulse(input integer high_cycles, input integer low_cycles);
    listen = 1'b1;
    cycles(high_cycles);
    listen = 1'b0;
    cycles(low_cycles);
  endtask

  task automatic gain_step(input integer hold_cycles);
    low_gain = !low_gain;
    cycles(hold_cycles);
  endtask

  task automatic reset_at(input real offset, input integer hold_cycles);
    #(offset) rst_n = 1'b0;
    #1 check("reset asserted");
    cycles(hold_cycles);
    #(offset) rst_n = 1'b1;
  endtask

  integer wake;
  integer length;
  integer gap;
  integer index;

  initial begin
    foreach (ready_rises[i]) ready_rises[i] = 0;
    foreach (gain_returns[i]) gain_returns[i] = 0;
    rst_n       = 1'b0;
    listen      = 1'b0;
    low_gain    = 1'b0;
    wake_cycles = 4'd0;
    cycles(3);
    rst_n = 1'b1;
    cycles(4);

    for (wake = 0; wake < 16; wake = wake + 1) begin
      // wake_cycles is changed only while pd is high, which is three edges after listen falls
      listen = 1'b0;
      cycles(4);
      wake_cycles = wake[3:0];
      cycles(1);

      // pulses around the wake time
      listen_pulse(1, 1);
      listen_pulse(wake, 2);
      listen_pulse(wake + 1, 1);
      listen_pulse(wake + 2, 3);
      listen_pulse(wake + 12, 2);
      if (wake > 1) listen_pulse(wake - 1, 1);
      if (wake > 2) listen_pulse(wake / 2, 1);
      listen_pulse(20, 1);

      // gain steps while listening: after ready, around the wake time, one-period
      // pulses, and one step on the same edge as the request
      listen = 1'b1;
      cycles(wake + 6);
      gain_step(wake + 3);
      gain_step(wake + 1);
      gain_step(wake);
      gain_step(1);
      gain_step(1);
      if (wake > 1) gain_step(wake - 1);
      gain_step(wake + 4);
      listen = 1'b0;
      cycles(4);
      listen = 1'b1;
      gain_step(wake + 4);
      listen = 1'b0;

      // gain steps while pd is high, and one as listen falls
      gain_step(2);
      gain_step(5);
      listen_pulse(wake + 3, 0);
      gain_step(4);

      // fixed-seed random pulses, a gain step in one of four
      for (index = 0; index < 24; index = index + 1) begin
        length = 1 + {$random(seed)} % (wake + 6);
        gap    = 1 + {$random(seed)} % 3;
        if ({$random(seed)} % 4 == 0) low_gain = !low_gain;
        listen_pulse(length, gap);
      end

      // fixed-seed random listen, one draw a cycle, and a gain step in one cycle of eight
      for (index = 0; index < 60; index = index + 1) begin
        listen = ({$random(seed)} % 4) != 0;
        if ({$random(seed)} % 8 == 0) low_gain = !low_gain;
        cycles(1);
      end
      listen = 1'b0;
      cycles(1);

      // reset asserted mid-operation, once while counting and once with ready high
      listen = 1'b1;
      cycles(wake / 2 + 3);
      reset_at(2.5, 3);
      cycles(wake + 8);
      reset_at(7.0, 1);
      cycles(wake + 6);
      listen_pulse(wake + 3, 2);
    end

    listen = 1'b0;
    cycles(4);

    // every wake_cycles value must have let ready rise, and rise again after a gain step
    foreach (ready_rises[i]) begin
      if (ready_rises[i] == 0) fail($sformatf("ready never rose with wake_cycles=%0d", i));
      if (gain_returns[i] == 0)
        fail($sformatf("ready never rose after a gain step with wake_cycles=%0d", i));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
