binbal datasheet
================

binbal amplifies a 50 ohm single-ended input from 0.3 to 6 GHz and delivers it
differentially to a passive mixer quad. The input stage is an NMOS/PMOS inverter
with rsil feedback (RF) and a feedback inductor (LF), and a gate inductor (LG)
completes the match. An active balun, a source follower (MSF) and a degenerated
common-source stage (MCS) on one AC-coupled gate, splits the signal into OUTN and
OUTP. A mirror bank from a 100 uA bench reference biases both stages through rppd
gate feeds, and PD clamps the bias lines and gates.

The figures here come from the whole circuit with the extracted core
(binbal_core, drawn by ``layout/binbal_core.py`` and extracted by signoff with
capacitance only) and the schematic bias bank, which is not drawn. signoff marks
such runs "schematic" in its tables, because one of the two cells is a schematic.
The corner figures are from ``signoff run signoff/binbal.toml``, as run by
``make test``. No figure comes from the Python model yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - 50 ohm single-ended RF input, AC-coupled on chip through CIN (23 pF)
   * - OUTP, OUTN
     - output
     - differential output for a mixer quad of 100 fF on each side, which must be
       AC-coupled (DC levels below)
   * - PD
     - input
     - power-down, active high, 1.2 V CMOS
   * - IREF
     - input
     - bias reference, 100 uA sunk into the pin; it is also the VBN line
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The inductors LG (1.0 nH) and LF (8.4 nH) are off the core. Each has two core pins
and is modelled as an ideal inductor in series with 2*pi*6 GHz*L/8, a Q of 8 at
6 GHz.

The outputs sit at different DC levels, because OUTP hangs from RD at VDD and
OUTN is the follower's source (bench ``op``, ``signoff sim signoff/binbal.toml op
--corner tt,ss_cold,ss_hot,ff_hot``, extracted core):

.. list-table::
   :header-rows: 1

   * - Level (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - OUTP
     - 1.10
     - 1.00
     - 0.95
     - 1.21
   * - OUTN
     - 0.27
     - 0.23
     - 0.26
     - 0.30
   * - X (input stage output)
     - 0.67
     - 0.72
     - 0.68
     - 0.62
   * - Supply current (mA)
     - 14.1
     - 11.4
     - 12.5
     - 16.6

Performance at the corners
--------------------------

The corners are those of the locked limits: tt (27 C, 1.2 V), ss_cold (-40 C,
1.08 V, wcs passives), ss_hot (85 C, 1.08 V, wcs passives) and ff_hot (85 C,
1.32 V, bcs passives). The table is generated from the run's figures.

.. include:: datasheet_corners.rst

The mismatch run holds 30 fixed-seed samples at tt. IIP3 at 2.4 GHz comes from
two tones of -30 dBm at 2.40 and 2.42 GHz. The crossings of process, passives,
supply and temperature that the locked corners leave out are in
:doc:`crossings`.

.. image:: img/rf_tt.png

Layout
------

The drawn core is 77,163 um2 (``binbal_core.area_um2`` from ``signoff run
signoff/binbal_core.toml``), with zero DRC errors and an LVS match. Of that, the
MIM plates take 38,000 um2 (CIN and CSB four 62 um plates each, CB 70 um, CP
48.5 um). The extraction adds 1,070 fF of wiring in all, 125 fF of it on each of
OUTN and SC.

.. image:: img/binbal_core_layout.png

Operation
---------

At tt the input stage takes 7.0 mA and each balun half 3 mA. MN1 biases itself
through RF and LF, so X sits at its gate-source voltage (0.67 V at tt), while MP1
mirrors VBP at 17.8 times the 400 uA of the VBP line. The balun sources sit at
the level of a replica of MSF (MSF divided by 6, at 500 uA) on an rppd, so the
900 um sinks keep at least 50 mV above their saturation voltage at every corner
and crossing.

With PD high, the VBN clamp takes the 100 uA reference to VSS, so no mirror
conducts. VBP, LEG and the MP1 gate are clamped to VDD, and VBG, G and the sink
gates to VSS. When PD falls, the VBP line slews the MP1 gate and CP, and each gate
settles through its rppd feed. The output envelope of a 2.4 GHz tone is within
1 dB of its final value 52 ns after release at ss_cold, the slowest corner.

.. image:: img/wakeup_ss_cold.png

Not yet characterised
---------------------

The Python model and the power-down controller come with later work and are
listed in ``signoff/pending``.
