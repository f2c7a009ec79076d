// Self-checking testbench of binbal_ctrl against its own reference model
`timescale 1ns / 1ps

module binbal_ctrl_tb;

  localparam real PERIOD = 10.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       listen;
  logic [3:0] wake_cycles;
  wire        pd;
  wire        ready;

  binbal_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .listen(listen),
    .wake_cycles(wake_cycles),
    .pd(pd),
    .ready(ready)
  );

  always #(PERIOD / 2) clk = !clk;

  // reference model
  // The model counts edges since rst_n rose and periods since pd fell with plain
  // integers, and takes the pins' rules literally. It shares no state with the DUT.
  integer released_edges;
  integer low_periods;
  logic   model_pd;
  logic   model_ready;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      released_edges = 0;
      low_periods    = 0;
      model_pd       = 1'b1;
      model_ready    = 1'b0;
    end else if (released_edges < 2) begin
      released_edges = released_edges + 1;
    end else if (!listen) begin
      model_pd    = 1'b1;
      model_ready = 1'b0;
    end else begin
      low_periods = model_pd ? 0 : low_periods + 1;
      model_pd    = 1'b0;
      model_ready = low_periods >= wake_cycles;
    end

  // checks
  integer failures = 0;
  integer checks = 0;
  integer ready_rises[16];
  logic   ready_before = 1'b0;

  task automatic check(input string where);
    checks = checks + 1;
    if (pd !== model_pd || ready !== model_ready) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("%t %s wake_cycles=%0d: pd=%b ready=%b, expected pd=%b ready=%b",
                 $time, where, wake_cycles, pd, ready, model_pd, model_ready);
    end
    if (ready === 1'b1 && pd !== 1'b0) begin
      failures = failures + 1;
      if (failures <= 20) $display("%t ready high while pd is not low", $time);
    end
  endtask

  always @(negedge clk) begin
    check("cycle");
    if (ready === 1'b1 && !ready_before) ready_rises[wake_cycles] = ready_rises[wake_cycles] + 1;
    ready_before = (ready === 1'b1);
  end

  // stimulus
  // listen and wake_cycles change just after the rising edge, as from a register.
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
    rst_n       = 1'b0;
    listen      = 1'b0;
    wake_cycles = 4'd0;
    cycles(3);
    rst_n = 1'b1;
    cycles(4);

    for (wake = 0; wake < 16; wake = wake + 1) begin
      // wake_cycles is changed only while pd is high
      listen = 1'b0;
      cycles(2);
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

      // fixed-seed random pulses
      for (index = 0; index < 24; index = index + 1) begin
        length = 1 + {$random(seed)} % (wake + 6);
        gap    = 1 + {$random(seed)} % 3;
        listen_pulse(length, gap);
      end

      // fixed-seed random listen, one draw a cycle
      for (index = 0; index < 60; index = index + 1) begin
        listen = ({$random(seed)} % 4) != 0;
        cycles(1);
      end
      listen = 1'b0;
      cycles(1);

      // reset asserted mid-operation, once while counting and once with ready high
      listen = 1'b1;
      cycles(wake / 2 + 1);
      reset_at(2.5, 3);
      cycles(wake + 6);
      reset_at(7.0, 1);
      cycles(wake + 4);
      listen_pulse(wake + 3, 2);
    end

    listen = 1'b0;
    cycles(2);

    // every wake_cycles value must have let ready rise
    foreach (ready_rises[i])
      if (ready_rises[i] == 0) begin
        failures = failures + 1;
        $display("ready never rose with wake_cycles=%0d", i);
      end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
