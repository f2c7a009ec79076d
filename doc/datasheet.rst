binbal datasheet
================

binbal amplifies a 50 ohm single-ended input from 0.3 to 6 GHz and delivers it
differentially to a passive mixer quad. The input stage is an NMOS/PMOS inverter
with rsil feedback (RF) and a feedback inductor (LF), and a gate inductor (LG)
completes the match. An active balun, a source follower (MSF) and a degenerated
common-source stage (MCS) on one AC-coupled gate, splits the signal into OUTN and
OUTP. A mirror bank from a 100 uA bench reference biases both stages through rppd
gate feeds, and PD clamps the bias lines and gates.

Every figure here is from the schematic with estimated wire loads. The core is not
drawn yet, so there is no extracted figure and no area. The corner figures come
from ``signoff run signoff/binbal.toml``; the plots from ``make plots``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - 50 ohm single-ended RF input, AC-coupled on chip through CIN
   * - OUTP, OUTN
     - output
     - differential output for a mixer quad of 100 fF on each side; OUTP sits
       near VDD - 0.12 V and OUTN near 0.26 V at tt
   * - PD
     - input
     - power-down, active high, 1.2 V CMOS
   * - IREF
     - input
     - bias reference, 100 uA sunk into the pin; it is also the VBN line
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The inductors LG (1.1 nH) and LF (5.7 nH) are off the core. Each has two core pins
and is modelled as an ideal inductor in series with 2*pi*6 GHz*L/8, a Q of 8 at
6 GHz.

Performance at the corners
--------------------------

The corners are those of the locked limits: tt (27 C, 1.2 V), ss_cold (-40 C,
1.08 V, wcs passives), ss_hot (85 C, 1.08 V, wcs passives) and ff_hot (85 C,
1.32 V, bcs passives). All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - Gain, least from 0.3 to 6 GHz (dB)
     - 12.11
     - 11.09
     - 10.34
     - 12.89
     - at least 10
   * - NF, greatest from 0.3 to 6 GHz (dB)
     - 4.52
     - 4.13
     - 4.97
     - 5.00
     - at most 5.5
   * - S11, greatest from 0.3 to 6 GHz (dB)
     - -9.45
     - -7.88
     - -8.34
     - -10.67
     - at most -7
   * - Amplitude imbalance at 6 GHz (dB)
     - 0.29
     - 0.45
     - 0.70
     - 0.47
     - at most 2
   * - Phase error at 6 GHz (degrees, stretch)
     - 6.58
     - 5.58
     - 9.14
     - 6.44
     - at most 6
   * - mu, least from 0.1 to 30 GHz
     - 1.236
     - 1.234
     - 1.208
     - 1.241
     - at least 1
   * - Wake-up (ns)
     - 46.1
     - 60.3
     - 57.8
     - 34.9
     - at most 100
   * - Transient gain at 2.4 GHz (dB)
     - 16.15
     - 15.16
     - 16.06
     - 16.54
     - at least 10
   * - Gain after a supply ramp (dB)
     - 16.15
     - 15.16
     - 16.06
     - 16.54
     - at least 10
   * - Supply current in power-down (uA)
     - 0.09
     - 0.0002
     - 0.22
     - 4.36
     - at most 10 at ff_hot
   * - Active power (mW)
     - 16.12
     - 12.24
     - 13.27
     - 20.25
     - at most 23 at tt
   * - Least vds - vdsat, saturated devices (mV)
     - 101
     - 77
     - 55
     - 71
     - at least 50 (project row)

Under mismatch (30 fixed-seed samples at tt) the amplitude imbalance at 6 GHz is
0.21 to 0.35 dB. IIP3 at 2.4 GHz is -4.4 dBm at tt (stretch row, at least
-10 dBm), from two tones of -30 dBm at 2.40 and 2.42 GHz.

.. image:: img/rf_tt.png

Operation
---------

At tt the input stage takes 4.9 mA, each balun half 3.9 mA and the bias bank
0.8 mA, 13.4 mA in all (``make sim``, bench ``op``). MN1 biases itself through RF and LF, so X sits at its gate-source voltage
(0.66 V at tt), while MP1 mirrors VBP at ten times the 500 uA of the VBP branch.
The balun sources sit at the level of a replica of MSF on an rppd, about 0.26 V at
tt and 0.21 V at ss_cold, so each 4 mA sink keeps at least 50 mV above its
saturation voltage.

With PD high, the VBN clamp takes the 100 uA reference to VSS, so no mirror
conducts. VBP and the MP1 gate are clamped to VDD, and VBG, G and the sink gates
to VSS. When PD falls, the 500 uA VBP branch slews the MP1 gate and CP, and each
gate settles through its rppd feed. The output envelope of a 2.4 GHz tone is
within 1 dB of its final value 60 ns after release at ss_cold, the slowest
corner.

.. image:: img/wakeup_ss_cold.png

Not yet characterised
---------------------

The area, the extracted figures, the Python model and the power-down controller
come with later work and are listed in ``signoff/pending``.
