binbal_ctrl, the power-down controller
======================================

binbal_ctrl drives the PD pin of binbal for duty-cycled listening. The receiver
asks for the LNA by raising listen, and binbal_ctrl releases PD on the next clock
edge and raises ready once the LNA has had wake_cycles clock periods to wake up.
When listen falls, PD is asserted again on the next edge and ready falls with it.
The block is a few registers of synthesised logic (rtl/binbal_ctrl.sv) in the
kit's SG13G2 standard cells, clocked at 100 MHz.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - control clock, 100 MHz
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released through a
       two-flop synchroniser
   * - listen
     - input
     - receive request, synchronous to clk
   * - wake_cycles[3:0]
     - input
     - clock periods from the fall of pd to ready (0 to 15), static
   * - pd
     - output
     - registered, to the PD pin of binbal, high during reset
   * - ready
     - output
     - high once wake_cycles periods have passed since pd fell, low whenever
       pd is high

Operation
---------

pd is the inverted listen request, registered once. A saturating counter counts
the clock periods for which pd has been low, and ready is registered from it, so
it rises on the edge wake_cycles periods after the edge where pd fell. With
wake_cycles = 0, ready rises together with the fall of pd. The edge that raises
pd also clears ready and the counter. wake_cycles must only be changed while pd
is high, because the comparison is not guarded.

The table follows one listen request with wake_cycles = 10. Edge numbers count
the rising edges of clk, and listen is the value sampled at each edge.

.. list-table::
   :header-rows: 1

   * - Edge
     - listen
     - pd after the edge
     - Periods since pd fell
     - ready after the edge
   * - 0
     - 0
     - 1
     -
     - 0
   * - 1
     - 1
     - 0
     - 0
     - 0
   * - 2 to 10
     - 1
     - 0
     - 1 to 9
     - 0
   * - 11
     - 1
     - 0
     - 10
     - 1
   * - 12 to 29
     - 1
     - 0
     - 11 to 15 (held)
     - 1
   * - 30
     - 0
     - 1
     -
     - 0

At 100 MHz, ready therefore rises 100 ns after PD is released, which is the
specification's wake-up limit. A request of 10 periods or fewer never sees ready
with this setting.

After reset
-----------

While rst_n is low, pd is high and ready is low, whatever listen and
wake_cycles are. The synchroniser holds the registers in reset for two more
rising edges after rst_n rises, so the third edge is the first at which pd can
follow listen.

Verification
------------

``make ctrl-sim`` (the ``ctrl_sim`` bench of ``signoff/binbal.toml``) compiles
two testbenches in Icarus Verilog with ``-g2012`` and prints one count from each.
It exits non-zero when iverilog or vvp is missing, a testbench does not compile
or a count is not printed.

The self-checking testbench (tb/binbal_ctrl_tb.sv) runs a reference model of the
pin rules beside the controller. The model counts rising edges since the release
of rst_n and periods since pd fell with plain integers, and the outputs are
compared with it on every falling edge of clk, and one nanosecond after each
reset assertion. ready high with pd not low counts as a failure of its own. For
every wake_cycles from 0 to 15 the testbench sends listen pulses of one period,
of wake_cycles and wake_cycles + 1 periods (ready just missed and just reached),
shorter and much longer pulses, 24 pulses of random length and a stretch of
random listen, both from a fixed seed. It also asserts rst_n twice in the middle
of a request, once while the counter runs and once with ready high, at different
offsets from the clock edge. A wake_cycles value for which ready never rose
counts as a failure too. The clean controller passes 6830 checks with
``failures = 0``.

The reset test (tb/binbal_ctrl_reset_tb.sv) starts with rst_n, listen and
wake_cycles all unknown, asserts rst_n, holds it with the inputs unknown and then
random, and releases it between clock edges. It then drives random requests and
asserts rst_n again with the inputs unknown, four times over. It samples pd and
ready on every falling edge from the first assertion on, and counts a sample in
``unknown_outputs`` when either is X or Z, or, while rst_n is low, is not at its
reset value. The clean controller gives ``unknown_outputs = 0`` in 154 samples.

The planted fault ready_early (tests/faults/ready_early.patch) makes the counter
compare one short, so ready rises one period early for every wake_cycles from 1
to 15. On a patched copy, ``python3 -m binbal.ctrl_sim`` printed
``failures = 362``, and 0 on the clean copy.

Physical design
---------------

``make ctrl-flow`` (the ``ctrl_flow`` bench) runs the stock OpenROAD flow
scripts of the kit, platform ihp-sg13g2, on flow/binbal_ctrl/config.mk, from
synthesis to the final GDS, with its work and results in build/ctrl_flow. It uses
two cores. The flow repairs timing at the slow and fast corners together, with a
hold margin of 0.1 ns, and its own step after clock tree synthesis reads the SDC
again and repairs setup and hold on the built tree. Clock tree leaves are
clustered by eight at most, because the Liberty fanout limit of 8 applies to the
tree too. The routing tracks are set to 0.48 um in x and 0.42 um in y on Metal1
to Metal5, on the cells' own grid, and the fill takes no decap cells.

The core is 64.3 um by 60.5 um, much larger than the cells need, because the
stock power grid places TopMetal2 straps 13.6 um inside the core at a 75.6 um
pitch. A core of 20% utilisation was too narrow for them.

The constraints (flow/binbal_ctrl/constraint.sdc) give clk a 10 ns period, 3 ns
of input delay on listen (0.5 ns at least) and 3 ns of output delay on pd and
ready. rst_n and wake_cycles have only a 10 ns bound and no hold check, because
rst_n is resynchronised on release and wake_cycles is static.

After routing, the script times the final database in two OpenROAD sessions,
one with the slow library (1.08 V, 125 C) and one with the fast library
(1.32 V, -40 C). Each reads the flow's extracted parasitics, propagates the
clock, and sets a derate of 0.95 early and 1.05 late. The script prints the
worst setup and hold slack over both corners, and the violations left by the
detailed router, counted from its report and checked against the count in its
log. A missing report or an unread figure fails the run.

The figures below were printed by ``make ctrl-flow``. The flow and the timing
took 47 s of wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Worst setup slack
     - 5.870 ns
     - 6.425 ns
     - at least 0
   * - Worst hold slack
     - 0.374 ns
     - 0.158 ns
     - at least 0
   * - Detailed routing violations
     - 0
     -
     - 0
   * - Cells, fill left out
     - 50
     -
     -
   * - Cell area
     - 765.7 um2
     -
     -
   * - Core area
     - 3890.1 um2
     -
     -

The 50 cells are 8 flip-flops, 27 multi-input gates, 3 inverters, 3 clock
buffers and 9 buffers added by timing repair at the ports and for hold. The
worst setup path runs from listen to the ready register at the slow corner, and
the worst hold path runs from the lowest counter bit back to itself at the fast
corner.
