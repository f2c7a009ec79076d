binbal model
============

The Python model (``binbal/model.py``) describes binbal with a few small-signal
equations for each block. Its parameters are not typed in: the bench ``model``
simulates the blocks at the corner, reads the operating point of every
transistor finger and the values of the passives, and puts them into the
equations. The same bench then runs the whole circuit in AC, with the source,
loads and definition of gain of the ``ac`` bench, and prints the model's figures beside the transistors'. The
specification asks the model to agree with the transistors on gain at 2.4 GHz
within 0.5 dB at every corner, and it does so to within 0.07 dB.

Running it
----------

The bench simulates the extracted core, so the layout must be built first::

    make layout
    signoff sim signoff/binbal.toml model --corner tt

``--corner tt,ss_cold -j 2`` runs two corners side by side, and ``--schematic``
runs the schematic core instead. One corner takes about 9 seconds on one core.
The bench writes its decks and logs (``model_blocks``, ``model_passives``,
``model_circuit`` and ``model_noise``) in the run folder and prints these
figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_2g4_db
     - model gain at 2.4 GHz, Vdiff over half the source EMF
   * - nf_db, nf_max_db
     - model noise figure at 2.4 GHz, and its greatest value from 0.3 to 6 GHz
   * - imbalance_6g_db
     - model amplitude imbalance of the balun halves at 6 GHz, absolute
   * - wakeup_ns
     - model wake-up from PD release
   * - sim_gain_2g4_db, sim_nf_2g4_db, sim_imbalance_6g_db
     - the same figures of the whole circuit on transistors
   * - gain_error_db
     - difference between gain_2g4_db and sim_gain_2g4_db, absolute

Two rows judge it. model_gain_error_db (the specification's) holds
gain_error_db to 0.5 dB, and the project row model_imbalance_6g_db holds the
model's imbalance to 2 dB, so that a slip in RD shows in the model as well as in
the transistors. The bench exits non-zero, and the rows fail, when a run fails
or a figure is missing or cannot be read.

Input stage
-----------

The source is a Thevenin source seen from IN: 50 ohm, the RFIN wiring, CIN with
the CIN bottom plates on LGA, then LG with its loss R = 2*pi*6 GHz*L/8. MP1's
gate follows IN through CP, divided by its own gate capacitance and the RP feed,
so it adds ``a*gm_p`` to the transconductance, where::

    a = sCP / (s(CP + Cgp + Cgdp) + Yrp)

With Yf the feedback admittance (RF, LF and its loss, Cgd of MN1 and the wiring
between IN and X) and Yx everything at X (gds of both devices, the capacitance
of X and the balun seen through CB), the stage reads as the textbook
shunt-feedback amplifier::

    Av = vx / vin = -(gm_n + a*gm_p - Yf) / (Yf + Yx)

    Zin = 1 / (Yin + Yf (1 - Av))

The stage's noise factor takes the source, LG's loss, RF and LF's loss, the drain
noise of MN1 and MP1 (white and flicker, from the operating point) and the RP
feed with the noise of the VBP line, each carried to X by the two-port with the
source and the balun in place.

Balun
-----

The follower and the common-source half share the gate G, so each is a gain from
G. The sinks are long devices whose gate hangs on a 2.6 kohm feed, so at RF
their drain lifts their own gate through Cdg by ``k = sCdg / (s(Cdg + Cgate) +
Yfeed)``, about 0.15 at tt. A sink's output admittance is then::

    Ysink = gds + (gm - sCm) k + sCdg (1 - k)

where Cm (cdg - cgd from the operating point) is the drain charge's own response
to the gate. In these sinks Cm is about 40% of Cgs, and leaving it out put the
model's 6 GHz balance 0.46 dB away from the transistors' at tt. The follower gain is::

    Asf = (gm + sCgs) / (gm + gmb + gds + Ysink + s(Cgs + Cout))

The common-source half is solved on its two nodes, SC and BP, with RD, the
degeneration RS + 1/sCSB, the sink at SC, and Cgs, Cgd and the BP-SC wiring.
Without gds and the device capacitances it is the familiar::

    Acs = -gm RD / (1 + (gm + gmb) (RS + 1/sCSB))

Each balun output (BP, BN) reaches its pin through CO, and the pin carries the
mixer's 100 fF, its own wiring and RV to VCM. The pair loads the output with
``Yo = sCO Ypin / (sCO + Ypin)`` and passes ``sCO / (sCO + Ypin)`` of it to the
pin, where ``Ypin = sCpin + 1/RV``. Yo enters the follower's output admittance
above and the drain node of the common-source half, so each half's gain to its
pin is its gain to BN or BP times that share.

The gate admittance Yg adds RB from the VBG line, the capacitance of G, and each
half's gate capacitance with its own gain across it (the follower's Cgs is
bootstrapped, MCS's Cgd is multiplied). CB and Yg divide LPB onto G as ``sCB /
(sCB + Yg)``. LPB carries its own wiring and Yg through CB, Ylpb, and the peaking
inductor LP (with its loss) joins it to X, so X sees ``Ylpb / (1 + Zlp Ylpb)`` and
LPB follows X by ``1 / (1 + Zlp Ylpb)``. The gain is::

    gain = 2 |vin/EMF * Av * vlpb/vx * vg/vlpb * (Acs' - Asf')|

with Acs' and Asf' the gains from G to the pins, and the imbalance at 6 GHz is
``|20 log10(|Acs'| / |Asf'|)|``. The balun's noise (its four devices, RD, RS, RB
with the VBG line, and LP's loss) is added with G held by CB, LPB and the stage's
output. Each RV adds ``4kT/RV`` at its pin, with the balun output behind CO taken
as AC ground.

The bias lines enter as feeds: each line is its resistance at 100 kHz in
parallel with its own capacitance. At 2.4 GHz the VBG line is no longer 0.5 kohm,
and taking it as resistive left G 0.26 mS short of the transistors' conductance
and the model's gain 0.12 dB high at tt.

Wake-up
-------

The wake-up is a budget of three parts, taken along the slowest gate:

* the PD buffer, half the 200 ps edge and 0.69 RC for the 500 ohm bench drive and
  each inverter, with the driving device's on-resistance (1/gds of MBP1 and MBN2,
  both on with PD low),
* the slew of each line that the gate waits for, the charge of the line's own
  nets between the power-down and the active operating points over the line's
  current (VBN by MBN, VBP by MNP, and VBG through the LEG node by MNL and MPG),
* 3.3 time constants of the gate's feed, (feed resistor + line resistance) times
  everything on the gate (CP on GP, CB on G).

Where the parameters come from
------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - How
   * - gm, gmb, gds, drain noise and Cm of MN1, MP1, MSF, MCS, MSN, MCN
     - ``model_blocks``, op of the whole circuit
     - summed over the fingers of each device, found in the simulated netlist by
       gate and channel nets
   * - capacitance of every net
     - ``model_blocks``, op
     - cgs + cgsol, cgd + cgdol, cgb, cjd and cjs of every finger, oriented as it
       is biased, plus the extraction's wiring capacitors from the netlist
   * - RF, RD, RS, RP, RB, RSN, RCN, RV
     - ``model_passives``
     - each resistor alone with the sizes of the simulated netlist (strips in
       parallel), R at 1 kHz and its body capacitance at 2.4 GHz
   * - CIN, CP, CB, CSB, CO, LG, LF, LP
     - ``model_passives``
     - the kit's cap_cmim and the inductor model of ``cells/binbal.spice`` at
       2.4 GHz
   * - line resistance and noise of VBN, VBP, VBG
     - ``model_blocks``, AC and noise
     - a test current into the line at 100 kHz, and the line's noise voltage from
       0.3 to 6 GHz
   * - line currents and levels in both states
     - ``model_blocks``, op with PD low and high
     - drain currents of MBN, MNP, MNL, MPG, and node levels
   * - source, loads, PD drive
     - the benches
     - 50 ohm, 100 fF on each pin, 500 ohm and 200 ps edges

Because every resistor is read from the simulated netlist, a slip in the layout
moves the model. With the planted fault rd_narrow (the rsil part of RD at half its
width) applied to a copy of the project (``git apply tests/faults/rd_narrow.patch``,
``make layout``), ``signoff sim signoff/binbal.toml model --corner tt`` printed a
model imbalance of 3.44 dB against 3.53 dB on transistors, and a gain at 2.4 GHz of
18.94 dB against 18.93 dB.

Agreement with the transistors
------------------------------

These figures come from the ``model`` bench of ``signoff run signoff/binbal.toml
--release`` on the third release's floorplan. The model column is the Python model
with parameters from the block runs of the extracted core, and the transistor
column is the whole circuit with the extracted core and the schematic bias bank.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gain at 2.4 GHz, model (dB)
     - 17.28
     - 16.86
     - 16.71
     - 17.37
   * - Gain at 2.4 GHz, transistors (dB)
     - 17.28
     - 16.87
     - 16.70
     - 17.35
   * - Difference, gain_error_db (dB)
     - 0.006
     - 0.014
     - 0.011
     - 0.022
   * - NF at 2.4 GHz, model (dB)
     - 3.19
     - 2.89
     - 3.96
     - 3.45
   * - NF at 2.4 GHz, transistors (dB)
     - 3.23
     - 2.91
     - 3.98
     - 3.51
   * - Imbalance at 6 GHz, model (dB)
     - 1.02
     - 1.43
     - 1.39
     - 0.53
   * - Imbalance at 6 GHz, transistors (dB)
     - 1.11
     - 1.54
     - 1.50
     - 0.61
   * - NF, greatest from 0.3 to 6 GHz, model (dB)
     - 4.16
     - 3.80
     - 4.54
     - 4.60
   * - Wake-up, model (ns)
     - 54.4
     - 65.7
     - 64.7
     - 44.5

The noise bench of the same run gives a greatest NF of 4.31, 3.90, 4.68 and
4.80 dB, so the model's greatest value reads 0.10 to 0.20 dB low, both at
0.3 GHz. The tran bench gives a wake-up of 46.6, 64.5, 57.0 and 33.2 ns. The
model's budget is 1 to 11 ns longer. Its slowest gate is G, because it takes CP on
GP at its own value. In the whole circuit the input node follows X, so CP is
multiplied by the stage's gain and GP is the slowest feed, with 17.9 ns at ss_hot
against 12.9 ns on G (``feeds`` bench, extracted core). The budget still comes out
long, because 3.3 time constants of the RB feed are more than the output envelope
needs: G's level only moves the follower's source, while the sinks set the
balun's current. The model
reads the 6 GHz imbalance about 0.1 dB under the transistors at every corner.

Sweep over temperature and supply
---------------------------------

``make sweep`` (outside CI) runs the model bench at -40, -10, 27, 55 and 85 C and
1.08, 1.2 and 1.32 V for each process, with the passives of the locked corner of
that process (tt with typical, ss with wcs as in ss_cold, ff with bcs as in
ff_hot). Every point has its own block runs. The table below and the plot are
model figures written by ``scripts/model_sweep.py``. They were made on the
redrawn core of the second release and have not been rerun on the third release's
floorplan, whose model gain at 2.4 GHz moved by at most 0.06 dB at the four
corners (table above against the second release's).

.. include:: model_sweep.rst

.. image:: img/model_sweep.png

The gain at 2.4 GHz moves by less than 0.2 dB from -40 to 85 C at every process
and supply, highest near room temperature. RF and the rsil part of RD rise by about
0.3% per kelvin, which lifts the stage's gain and the common-source half, while the
transistors' gm falls, and the rppd part of RD hardly moves. The gain rises by
about 1 dB from 1.08 to 1.32 V. The noise figure rises with temperature as the
circuit's own noise does.
