binbal_ctrl, the power-down controller
======================================

binbal_ctrl drives the PD and LOWGAIN pins of binbal for duty-cycled listening.
The receiver asks for the LNA by raising listen and for the low-gain setting by
raising low_gain. binbal_ctrl releases PD a few clock edges later and raises
ready once the LNA has had wake_cycles clock periods to wake up. A change of
low_gain moves LOWGAIN, and ready is then held low for another wake_cycles
periods while the gain settles. When listen falls, PD is asserted again and
ready falls with it. The block is a few registers of synthesised logic
(rtl/binbal_ctrl.sv) in the kit's SG13G2 standard cells, clocked at 100 MHz.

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
     - receive request, asynchronous, taken through a two-flop synchroniser
   * - low_gain
     - input
     - low-gain request, asynchronous, taken through a two-flop synchroniser
   * - wake_cycles[3:0]
     - input
     - clock periods from the fall of pd or a move of lowgain to ready (1 to
       15, and 0 counts as 1), static
   * - pd
     - output
     - registered, to the PD pin of binbal, high during reset
   * - lowgain
     - output
     - registered, to the LOWGAIN pin of binbal, low (high gain) during reset
   * - ready
     - output
     - high once wake_cycles periods have passed since pd fell or lowgain
       last moved, low whenever pd is high

Operation
---------

listen and low_gain each pass through two flip-flops before any logic sees
them. The first flop may go metastable when a request changes close to a clock
edge, and it has a whole period to settle before the second flop takes it. Only
the second flop fans out, so pd, lowgain, the counter and ready all act on the
same value of a request. pd is the inverted listen request and lowgain the
low_gain request, each registered once more after its synchroniser. A change
at the pin is therefore taken by the first flop on the next rising edge and
reaches pd or lowgain two edges after that, 20 to 30 ns later at 100 MHz.

A saturating counter counts quiet periods, in which pd stays low and lowgain
keeps its value. It restarts while pd is high, on the edge where pd falls and
on every edge where lowgain moves. ready is registered from it and rises on the
edge wake_cycles periods after the last restart. wake_cycles = 0 is taken as
1, because ready would otherwise rise on the edge that releases pd and reach
its pin first. In the routed block at the slow corner (bench ``ctrl_flow``,
below), a rising ready arrives at its port 0.72 ns after the clock edge and a
falling pd 0.76 ns after it. The edge that raises pd or moves lowgain also
clears ready. wake_cycles must only be changed while pd is high, because the
comparison is not guarded.

The table follows one listen request with wake_cycles = 10. Edge numbers count
the rising edges of clk, and listen is the value sampled at each edge by the
first flop.

.. list-table::
   :header-rows: 1

   * - Edge
     - listen
     - pd after the edge
     - Quiet periods
     - ready after the edge
   * - 0
     - 0
     - 1
     -
     - 0
   * - 1 and 2
     - 1
     - 1
     -
     - 0
   * - 3
     - 1
     - 0
     - 0
     - 0
   * - 4 to 12
     - 1
     - 0
     - 1 to 9
     - 0
   * - 13
     - 1
     - 0
     - 10
     - 1
   * - 14 to 29
     - 1
     - 0
     - 11 to 15 (held)
     - 1
   * - 30 and 31
     - 0
     - 0
     - 15 (held)
     - 1
   * - 32
     - 0
     - 1
     -
     - 0

At 100 MHz, ready therefore rises 100 ns after PD is released, which is the
specification's wake-up limit. A request of 10 periods or fewer never sees ready
with this setting.

A gain change works the same way. If low_gain is first sampled high at edge
40 of the request above, lowgain rises and ready falls at edge 42, and ready
rises again at edge 52, 100 ns after LOWGAIN moved. A low_gain pulse of one
period moves lowgain twice, and ready waits wake_cycles periods after the
second move.

After reset
-----------

While rst_n is low, pd is high and lowgain and ready are low, whatever the
inputs are. The reset synchroniser holds every other register in reset for two
more rising edges after rst_n rises, so the request synchronisers first sample
at the third edge, and the fifth edge is the first at which pd or lowgain can
follow a request.

Verification
------------

``make ctrl-sim`` (the ``ctrl_sim`` bench of ``signoff/binbal.toml``) compiles
two testbenches in Icarus Verilog with ``-g2012`` and prints one count from each.
It exits non-zero when iverilog or vvp is missing, a testbench does not compile
or a count is not printed.

The self-checking testbench (tb/binbal_ctrl_tb.sv) runs a reference model of the
pin rules beside the controller. The model counts rising edges since the release
of rst_n and quiet periods with plain integers, and the outputs are compared
with it on every falling edge of clk and one nanosecond after each reset
assertion. ready high with pd not low counts as a failure of its own. Two more
checks look at the order of the edges. The outputs are sampled on both clock
edges, so that a sample at a rising edge shows them just before it and a sample
at a falling edge just after. ready rising while pd was not yet low at the
previous sample is a failure, and so is ready high at a sample where lowgain has
moved since the previous one. A controller that raised ready on the edge that
releases pd gave 46 failures of the first kind with wake_cycles = 0.

For every wake_cycles from 0 to 15 the testbench sends listen pulses of one
period, of wake_cycles and wake_cycles + 1 periods (ready just missed and just
reached), shorter and much longer pulses, then gain steps while listening: after
ready, around the wake time, one-period low_gain pulses, and one step on the
same edge as the request. It also steps the gain while pd is high and as listen
falls, and sends 24 pulses of random length and a stretch of random listen,
with a gain step in about one pulse of four and one period of eight, all from a
fixed seed. It asserts rst_n twice in the middle of a request, once while the
counter runs and once with ready high, at different offsets from the clock
edge. A wake_cycles value for which ready never rose, or never rose again after
a gain step, counts as a failure too. The clean controller passes 8508 checks
with ``failures = 0``.

The reset test (tb/binbal_ctrl_reset_tb.sv) starts with rst_n and every input
unknown, asserts rst_n, holds it with the inputs unknown and then random, and
releases it between clock edges. It then drives random requests and asserts
rst_n again with the inputs unknown, four times over. It samples pd, lowgain
and ready on every falling edge from the first assertion on, and counts a
sample in ``unknown_outputs`` when any of them is X or Z, or, while rst_n is
low, is not at its reset value. The clean controller gives
``unknown_outputs = 0`` in 154 samples, and a copy whose lowgain register has
no reset gave 5.

Two planted faults are patches of the RTL, each with its row in
``signoff/binbal.toml`` that must then fail (``ctrl_failures``).

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - failures
   * - ready_early
     - the counter compares one short, so ready rises one period early for
       every wake_cycles from 2 to 15
     - 403
   * - gain_ready
     - a move of lowgain no longer restarts the counter, so ready stays high
       across a change of setting
     - 786

Each count was printed by ``python3 -m binbal.ctrl_sim`` on a patched copy of
the RTL, testbenches and scripts, and the clean copy gave 0.

Whole-circuit bench
-------------------

Bench ``listen`` runs the controller in Icarus through ngspice's d_cosim beside
the whole LNA, with wake_cycles = 10 and a 2.4 GHz tone at -40 dBm. The clock
edges fall on multiples of 10 ns. listen rises at 22 ns and falls at 52 ns, so
PD is low from 50 to 80 ns, which drops the request 30 ns into the first
wake-up. listen rises again at 92 ns, PD is released for good at 120 ns and
ready rises at 220 ns. low_gain rises at 212 ns, so LOWGAIN moves and ready
falls at 240 ns, and ready rises again at 340 ns. The transient stops at 342 ns.
The listen script finds PD falling, rising and falling again, and fails when
ready rises before the second release. It takes the high-gain value over the
30 ns before LOWGAIN moves and the low-gain value over the last 30 ns, and each
span must hold within 0.2 dB.

The extracted figures come from ``signoff sim signoff/binbal.toml listen``, one
corner at a time, with the drawn core and the schematic bias bank. The
schematic figures come from the same command on a copy of the configuration
without the core's layout key. A corner took about 10 minutes with the
extracted core and 40 s with the schematic one, each on one core.

.. list-table::
   :header-rows: 1

   * - Corner and core
     - Settled after the second release
     - ready_margin_ns
     - Settled after LOWGAIN moved
     - gain_ready_margin_ns
   * - tt, extracted
     - 42.5 ns
     - 57.5
     - 2.5 ns
     - 97.5
   * - ss_cold, extracted
     - 62.1 ns
     - 37.9
     - 2.5 ns
     - 97.5
   * - tt, schematic
     - 39.2 ns
     - 60.8
     - 2.1 ns
     - 97.9
   * - ss_cold, schematic
     - 56.7 ns
     - 43.3
     - 1.2 ns
     - 98.8
   * - ss_hot, schematic
     - 47.9 ns
     - 52.1
     - 1.2 ns
     - 98.8
   * - ff_hot, schematic
     - 30.4 ns
     - 69.6
     - 2.1 ns
     - 97.9

The row on the gain change can fail. With the gain_ready fault compiled into
the cosim module, the schematic run at tt gave ``gain_ready_margin_ns`` of
-2.1, because ready stayed high through the 2.1 ns in which the envelope
settled.

The second wake-up is faster than one from a long power-down. At ss_cold the
same deck without the first request settled 66.7 ns after the release on the
extracted core and 61.7 ns on the schematic one, against 62.1 and 56.7 ns after
the dropped request. In schematic runs with the first cut of the gain step, the
difference stayed the same with PD held high for 40, 70 or 120 ns between the
two requests, which points to
charge from the first 30 ns of wake-up that the power-down does not remove.
With PD high for only 20 ns the second wake-up was 1.2 ns shorter again, so the
bench keeps PD high for 40 ns. The cold wake-up is judged by bench ``tran``
against the 100 ns limit, and ready always comes exactly 100 ns after the
release, so at ss_cold ``ready_margin_ns`` on the second wake-up reads 4.6 ns
more than the margin of a cold wake-up would on the extracted core.

Physical design
---------------

``make ctrl-flow`` (the ``ctrl_flow`` bench) runs the stock OpenROAD flow
scripts of the kit, platform ihp-sg13g2, on flow/binbal_ctrl/config.mk, from
synthesis to the final GDS, with its work and results in build/ctrl_flow. It uses
two cores. The flow repairs timing at the slow and fast corners together, with a
hold margin of 0.1 ns. The stock repair after clock tree synthesis is skipped
and our own step takes its place, which propagates the clock and repairs setup
and hold on the built tree with the constraints that the stage has already
loaded. Clock tree leaves are clustered by eight at most, because the Liberty
fanout limit of 8 applies to the tree too. The fill takes no decap cells.

Two hook scripts change the platform's routing set-up. The routing tracks are
set to 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' own
grid. The global router's layer adjustment on Metal2 to Metal5 is 0.3, where
the platform's own script gives 0.05, so the global router plans with 30% of
every layer's capacity held back.

The core is 64.3 um by 60.5 um, much larger than the cells need, because the
stock power grid places TopMetal2 straps 13.6 um inside the core at a 75.6 um
pitch. A core of 20% utilisation was too narrow for them.

The constraints (flow/binbal_ctrl/constraint.sdc) give clk a 10 ns period and
3 ns of output delay on pd, lowgain and ready. rst_n, listen, low_gain and
wake_cycles have only a 10 ns bound and no hold check, because rst_n, listen
and low_gain land on synchronisers and wake_cycles is static.

After routing, the script times the final database in two OpenROAD sessions,
one with the slow library (1.08 V, 125 C) and one with the fast library
(1.32 V, -40 C). Both read the same parasitics, which the flow's last step
extracts once with the platform's OpenRCX rules. Those rules hold a single
nominal process corner, so the wiring's resistance and capacitance are the same
in both sessions and only the cells change. Each session propagates the clock
and sets a derate of 0.95 early and 1.05 late. The script prints the worst
setup and hold slack over both corners and two counts from the detailed router.
The first is the violations it left, counted from its report and checked
against the count in its log. The second is the nets that break an antenna
rule in the router's last antenna check, counted from that check's report
(drt_antennas.log) and checked against the count it logs. A missing report,
counts that disagree or an unread figure fail the run.

The figures below were printed by ``signoff sim signoff/binbal.toml ctrl_flow
--corner tt`` on the routed block with its extracted parasitics. The flow and
the timing took 45 s of wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Worst setup slack
     - 6.036 ns
     - 6.476 ns
     - at least 0
   * - Worst hold slack
     - 0.288 ns
     - 0.092 ns
     - at least 0
   * - Detailed routing violations
     - 0
     -
     - 0
   * - Antenna violations after detailed routing
     - 0
     -
     - 0
   * - Cells, fill left out
     - 60
     -
     -
   * - Cell area
     - 1074.1 um2
     -
     -
   * - Core area
     - 3890.1 um2
     -
     -

Synthesis gives 41 cells: 13 flip-flops, 25 multi-input gates, 2 inverters and
one tie cell, which holds the D input of the first reset flop high. The flow
adds 7 input and 3 output buffers, one buffer from repair after placement, 4
hold delay cells, and 3 clock buffers and a clock load inverter from clock tree
synthesis, for 60 in all. The worst setup path runs from the pd register to
the pd port at the slow corner, where the 3 ns output delay leaves 6.04 ns. The
worst hold path runs from the second low_gain flop to the lowgain register at
the fast corner.
