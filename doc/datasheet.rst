binbal datasheet
================

binbal is a wideband balun-LNA hard macro in IHP SG13G2. It amplifies a 50 ohm
single-ended input from 0.3 to 6 GHz and delivers it differentially to a passive
mixer quad. The input stage is an NMOS/PMOS inverter with rsil feedback (RF) and a
feedback inductor (LF), and a gate inductor (LG) completes the match. An active
balun, a source follower (MSF) and a degenerated common-source stage (MCS) on one
AC-coupled gate, splits the signal into OUTN and OUTP. A series peaking inductor
(LP) between the first stage and the balun's gate keeps the 6 GHz gain up, and
each balun output reaches its pin through a 4 pF coupling capacitor (CO), with a
10 kohm rppd that holds the pin at the mixer's common mode (VCM). A mirror bank
from a 100 uA bench reference biases both stages through rppd gate feeds, and PD
opens the reference path and clamps the bias lines and gates. A small synchronous controller, binbal_ctrl, drives PD and
LOWGAIN for duty-cycled listening and tells the receiver when the LNA is ready.

Unless a figure says otherwise, it comes from the whole circuit with the extracted
core (binbal_core, drawn by ``layout/binbal_core.py`` and extracted by signoff with
capacitance only) and the schematic bias bank, which is not drawn. signoff marks
such runs "schematic" in its own tables, because one of the two cells is a
schematic. Each table below names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - 50 ohm single-ended RF input, AC-coupled on chip through CIN (25 pF)
   * - OUTP, OUTN
     - output
     - differential output for a mixer quad of 100 fF on each side, AC-coupled on
       chip through CO (4 pF) and held at VCM through 10 kohm
   * - VCM
     - input
     - output common mode, set by the mixer (0.6 V in every bench, through 1 kohm)
   * - PD
     - input
     - power-down, active high, 1.2 V CMOS
   * - LOWGAIN
     - input
     - second gain setting, active high (low gain), 1.2 V CMOS
   * - IREF
     - input
     - bias reference, 100 uA sunk into the pin, opened by a switch in power-down
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The inductors LG (1.0 nH), LF (8.4 nH) and LP (0.5 nH) are off the core. LG and
LF have two core pins each, and LP runs from the X pin of LF (LFB) to its own pin
(LPB). Each is modelled as an ideal inductor in series with 2*pi*6 GHz*L/8, a Q of
8 at 6 GHz. The routes to them carry wire-load estimates in the schematic.

binbal_ctrl is synthesised from ``rtl/binbal_ctrl.sv`` into the kit's standard
cells.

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
     - reset, active low, asserted asynchronously and released through a two-flop
       synchroniser
   * - listen
     - input
     - receive request, asynchronous, through a two-flop synchroniser
   * - low_gain
     - input
     - low-gain request, asynchronous, through a two-flop synchroniser
   * - wake_cycles[3:0]
     - input
     - static, clock periods from the fall of pd or a move of lowgain until ready
       (0 counts as 1)
   * - pd
     - output
     - registered, to the PD pin of binbal, high during reset
   * - lowgain
     - output
     - registered, to the LOWGAIN pin of binbal, low during reset
   * - ready
     - output
     - high once wake_cycles periods have passed since pd fell or lowgain last
       moved, low whenever pd is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Signal band
     - 0.3 to 6 GHz
   * - Source
     - 50 ohm, single-ended
   * - Load
     - double-balanced mixer quad, 100 fF on each of OUTP and OUTN
   * - Bias reference
     - 100 uA sunk into IREF from a PMOS mirror on its own supply
   * - Output common mode
     - 0.6 V on VCM through 1 kohm
   * - Control clock
     - 100 MHz

The figures are judged at the four corners of the locked limits:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives (rsil, rppd, cap_cmim)
     - VDD (V)
     - Temperature (C)
   * - tt
     - typical
     - typical
     - 1.20
     - 27
   * - ss_cold
     - slow
     - wcs
     - 1.08
     - -40
   * - ss_hot
     - slow
     - wcs
     - 1.08
     - 85
   * - ff_hot
     - fast
     - bcs
     - 1.32
     - 85

DC levels
---------

The balun's own outputs sit at different DC levels, because BP hangs from RD at
VDD and BN is the follower's source. CO blocks both, so the pins OUTP and OUTN sit
at VCM. The levels come from the operating point of bench ``op``:

.. include:: datasheet_levels.rst

Performance at the corners
--------------------------

The table holds every row of ``signoff/binbal.toml``, the specification's rows and
the project's own (marked "project" after the limit), with the figure at each
corner that the row covers. A row that holds at the typical corner alone leaves
the other columns empty. The source column says what the figure was simulated on:
the extracted core with the schematic bias bank, the Python model, the logic
simulation of binbal_ctrl in Icarus, or its routed layout from the OpenROAD flow.
A figure that the run did not make is printed as missing.

.. include:: datasheet_corners.rst

The mismatch row holds 30 fixed-seed samples at tt, and the table gives the worst
of them. IIP3 at 2.4 GHz comes from two tones of -30 dBm at 2.40 and 2.42 GHz. The
crossings of process, passives, supply and temperature that the locked corners
leave out are in :doc:`crossings`.

Gain, noise figure and S11 from the ac, noise and sparam benches of the same run
are plotted below at the four corners. The dashed lines are the specification's
limits.

.. image:: img/rf_corners.png

Second gain setting
-------------------

With LOWGAIN high, a transmission gate (a 148 um PMOS with an 8 um NMOS) closes a
second feedback branch from the input node to X, across RF and LF, and a 50 um
NMOS grounds a shunt at X through 14 pF of MIM plates. The branch is XRFL (about
43 ohm) with XCFL (0.94 pF) across it, and the shunt has 3.5 ohm of rsil. At
the four locked corners the gain falls by at least 10 dB over the band while the
input stays matched, because the input resistance of a shunt-feedback stage is
about RF/(1 + A) and the branch and the shunt lower RF and A together. With fast
NMOS and slow PMOS at 1.08 V the step falls below 10 dB, because the branch's
gate is led by its PMOS, which conducts least there. The switches carry no DC, so
the bias and the balun do not change with the setting. The rows of the low
setting are in the table above (``gain_step_min_db``, ``low_s11_max_db``,
``low_imbalance_6g_db``, ``low_nf_max_db``, ``low_mu_min``, ``low_iip3_dbm``,
``gain_settle_ns`` and ``model_gain_error_low_db``). At tt the least gain in low
gain is 0.66 dB and the step 11.83 dB, and the gain settles within 1 dB about a
nanosecond after either edge of LOWGAIN (benches ``ac_low`` and ``gain_switch``
of the same run). IIP3 in low gain comes from two tones of -20 dBm at 2.40 and
2.44 GHz.

NF in low gain reaches 12.85 dB at ff_hot against the 12 dB of its row, which
stands open in ``signoff/pending``. In low gain the balun's noise is referred to
the input through the lower gain of the input stage, and the step is largest in
mid-band. Wake-up, power-down current and active power were run in high gain
only.

In high gain the switches are off, and they add about 89 fF to the input node and
225 fF to X (``benches/switch_loads.sp``, four corners), against the 40 and
60 fF that were budgeted for them. Every high-gain row still holds, with the
least gain at 11.06 dB at ss_hot.

Power-down and wake-up
----------------------

With PD high, a 40 um switch in the bias bank (XMSW) opens the IREF path, so a
chip-level reference stops flowing and the IREF pin rises to the reference's own
supply (1.080 V at ss_cold and ss_hot, 1.320 V at ff_hot, bench ``powerdown`` of the same run). A 1 um clamp then holds VBN at VSS with only that switch's
leakage to sink, so no mirror conducts. VBP, LEG and the MP1 gate are clamped to
VDD, and VBG, G and the sink gates to VSS. When PD falls, the VBP line slews the MP1 gate and CP, and each gate
then settles through its rppd feed. The wake-up is the time from the fall of PD
until the output envelope of a 2.4 GHz tone at -40 dBm stays within 1 dB of its
final value. The plot shows the slowest corner, ss_cold, from bench ``tran`` of
the same run.

.. image:: img/wakeup_ss_cold.png

Duty-cycled listening
---------------------

binbal_ctrl takes listen and low_gain through a two-flop synchroniser each and
registers the inverse of listen into pd and low_gain into lowgain, so binbal is
powered down whenever the receiver does not listen, and always during reset. A
request reaches its pin on the third rising clk edge after it changes. Once pd
has fallen, a saturating counter counts clock periods, and ready rises when
wake_cycles of them have passed, one at least. A move of lowgain clears ready and
restarts the count, so the receiver ignores the settling of the gain. ready falls
on the same edge that raises pd. With wake_cycles = 10 at 100 MHz, for example,
ready comes 100 ns after pd falls or lowgain moves, which covers the
specification's wake-up limit of 100 ns at every corner.

Bench ``listen`` shows this on the whole circuit. binbal_ctrl runs in Icarus
through ngspice's d_cosim, with the clock, reset, listen, low_gain and
wake_cycles (10) fed from pulse sources through 100 ohm, and pd and lowgain
driving the PD and LOWGAIN pins through 500 ohm with 200 ps edges. listen is
dropped 30 ns into the first wake-up and raised again, so ready must count from
the second release of PD. low_gain rises once after ready. Row
``ready_margin_ns`` is the time from the settling of the output envelope on the
second wake-up until ready rises, and row ``gain_ready_margin_ns`` the time from
the settling of the envelope at its new value after LOWGAIN moves until ready
rises again. Neither may be negative. The plot shows the slowest corner,
ss_cold, from bench ``listen`` of the same run. The dotted lines mark the
settling of the envelope and the rises of ready.

.. image:: img/listen_ss_cold.png

Model
-----

The Python model of gain, noise figure, imbalance and wake-up takes its
parameters from block runs at the same corners, in which the balun, the input
stage and the bias bank are each cut out of the simulated netlist and run alone.
Its agreement with the transistors on gain at 2.4 GHz is row
``model_gain_error_db`` above, and row ``model_gain_error_low_db`` in low gain.
``make sweep`` runs it from -40 to 85 C and 1.08 to 1.32 V at each process. The
curves below are model figures of the extracted core of the second release, made
by the earlier bench that took the model's parameters from the operating point of
the whole circuit, and the table behind them is in :doc:`model_sweep`.

.. image:: img/model_sweep.png

Layout
------

The drawn core is 88,592 um2, 638.27 x 138.80 um (``binbal_core.area_um2`` from ``signoff run
signoff/binbal_core.toml``), with zero DRC errors and an LVS match. The MIM plates
are CIN (four 62 x 67.5 um plates), CSB (four 62 um plates), CB (70 um), CP
(56 um), the two CO plates (51.6 um), the shunt plates of the second setting
(14 pF in four plates) and XCFL (25 um). The second setting sits in a column
between the X drop and RLP, with its plates over its buffer and gate and along
the top edge. The core's pins face what they join: RFIN on
the left edge, LGA, LGB, LFA, LFB and LPB on the bottom edge over the inductor
row, LOWGAIN, PD, PDB, VBN, VBP and VBG on the top edge under the bias bank, and OUTP, OUTN
and VCM on the right edge. The pin table with coordinates is in the README.

.. image:: img/binbal_core_layout.png
