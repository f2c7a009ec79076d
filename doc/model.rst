binbal model
============

The Python model describes binbal with a few small-signal equations for each
block (``binbal/model.py``). Its parameters are not typed in: the bench ``model``
(``binbal/model_bench.py``) cuts each block out of the simulated netlist, runs it
alone at the corner, reads the operating point of every transistor finger and the
values of the passives, and puts them into the equations. Only then does it run the
whole circuit in AC, with the source, loads and definition of gain of the ``ac``
bench, and print the model's figures beside the transistors'. The specification
asks the model to agree with the transistors on gain at 2.4 GHz within 0.5 dB at
every corner, and a project row asks the same of the second gain setting.

Running it
----------

The bench simulates the extracted core, so the layout must be built first::

    make layout
    signoff sim signoff/binbal.toml model --corner tt

``--corner tt,ss_cold -j 2`` runs two corners side by side, and ``--schematic``
runs the schematic core instead. On the extracted core with the gain step, the
command took 10.3, 11.9, 11.4 and 11.0 s on one core at tt, ss_cold, ss_hot and
ff_hot, against 11.5, 12.1, 12.3 and 12.2 s for the earlier bench that took its
parameters from the whole circuit, each the least of three runs on the same
netlists while other simulations shared the machine. A corner of the schematic
core takes about 3 s. The bench writes its decks and logs in the
run folder (``model_passives``, ``model_balun``, ``model_input``, ``model_bias``,
``model_circuit`` and ``model_noise``) and prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_2g4_db
     - model gain at 2.4 GHz in high gain, Vdiff over half the source EMF
   * - gain_low_2g4_db
     - the same in low gain
   * - nf_db, nf_max_db
     - model noise figure at 2.4 GHz in high gain, and its greatest value from 0.3
       to 6 GHz
   * - imbalance_6g_db
     - model amplitude imbalance of the balun halves at 6 GHz, absolute
   * - wakeup_ns
     - model wake-up from PD release
   * - sim_gain_2g4_db, sim_gain_low_2g4_db, sim_nf_2g4_db, sim_imbalance_6g_db
     - the same figures of the whole circuit on transistors
   * - gain_error_db, gain_error_low_db
     - difference between the model's gain and the transistors' at 2.4 GHz in
       each setting, absolute

Before the figures it prints one line for each gate feed with the gain's
sensitivity to the gate's level, the step the gate makes on release, its settling
target, its time constant and the time at which it settles (see "Wake-up").

Three rows judge it. model_gain_error_db (the specification's) holds
gain_error_db to 0.5 dB, the project row model_gain_error_low_db holds
gain_error_low_db to 0.5 dB, and the project row model_imbalance_6g_db holds the
model's imbalance to 2 dB, so that a slip in RD shows in the model as well as in
the transistors. The bench exits non-zero, and the rows fail, when a run fails, a
figure is missing or cannot be read, or a net of the netlist belongs to no block.

Block runs
----------

Every net of the simulated netlist is given to one block by its name, and each
block's deck keeps the elements of the netlist that touch only that block's nets,
the bias bank's nets and the rails. We cut the extracted devices and capacitors
themselves, so a block carries exactly the fingers, junctions and wiring
capacitance that the layout gives it. A capacitor from a block net to another
block's net keeps its value with the far end on ground, and a device or resistor
that reaches another block is left out. Floating pieces of metal and their
resistors to ground stay in every block. The bias bank, the PD buffer and the line
clamps are in every deck, so that each block is biased by its own lines as in the
whole circuit, and the PD and LOWGAIN pins are driven through 500 ohm as in the
benches. Subcircuits are copied under the block's name with their instance names
unchanged, so a finger has the same path in its block as in the whole circuit.

.. list-table::
   :header-rows: 1

   * - Block
     - Nets
     - Bench around it
     - What it gives
   * - balun (``model_balun``)
     - LPB, CBT, G, BN, BP, BPD, SC, SB, GSN, GCN, OUTP, OUTN, VCM
     - an ideal 1 V AC source at LPB, 100 fF on each pin, VCM at 0.6 V through
       1 kohm
     - the operating point of MSF, MCS, MSN and MCN and the gate clamps, the gain
       from LPB to the pins as it is and with G, GSN and GCN each moved down by
       20 mV, the input capacitance at LPB at 2.4 GHz, and the gates' levels with
       PD high
   * - input stage (``model_input``)
     - RFIN, LGA, LGB, LFA, LFB, GP and the gain step's nets, with LP out to LPB
     - the 50 ohm source, and the balun's input capacitance from its run as a
       bench capacitor at LPB
     - the operating point of MN1, MP1 and the gain step in high and in low gain,
       the gain from the source EMF to LPB as it is and with GP moved up by 20 mV,
       and GP's level with PD high
   * - bias bank (``model_bias``)
     - PD, PDB, PDBUF, VBN, VBP, VBG, IREF and the bank's own nets
     - the bench reference only, with no feed on the lines
     - the operating point of the bank and the PD buffer in both states, each
       line's resistance at 100 kHz and its noise voltage from 0.3 to 6 GHz

The bias bank runs without its feeds, so each line's noise is its own open-circuit
noise, and nothing in that run stands for the 50 ohm source or the feed resistors.
The feed equations then put each line's impedance and noise in series with its
feed resistor, whose own noise they count. The balun's run holds LPB at 0 V DC,
where the whole circuit has X's level, about 0.5 V. Only CB's plates see that
difference.

A gate's level is moved by a pair of bench currents, 20 mV / R into the gate and
the same out of its line at the core's pin, so the line does not move and the gate
moves by exactly 20 mV through its feed resistor R. The change of the gain at
2.4 GHz in dB over that move is the gate's sensitivity. Each gate is moved towards
the level it has in power-down, and the bench fails if the power-down run puts it
on the other side.

The passives are each simulated alone (``model_passives``), and the whole circuit
is run twice, in AC at 2.4 and 6 GHz in high gain and at 2.4 GHz in low gain
(``model_circuit``), and in noise at 2.4 GHz (``model_noise``), for the
comparison only.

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

Second gain setting
-------------------

With LOWGAIN high, the gain step adds a branch from IN to X and a shunt at X. The
branch is RFL with CFL across it from IN to the node FL, then the transmission
gate from FL to X. It is a T with FL in the middle, so with y1 from IN to FL, y2
the gate and y3 FL's own capacitance it enters the stage as the usual pi::

    across = y1 y2 / (y1 + y2 + y3)
    at IN  = y1 y3 / (y1 + y2 + y3)
    at X   = y2 y3 / (y1 + y2 + y3)

The shunt is RSH from X to SH, then CSH to SHB and the switch MSH to VSS, each
in series, with SH's and SHB's own capacitance to ground. The across part joins Yf,
and the others join the IN and X admittances above. Each switch's conductance is
the gds of its fingers at the operating point of the setting, which is the
on-conductance with LOWGAIN high and nearly nothing with it low, and its
capacitance comes from the same operating point. The model is therefore the same
equations in both settings, with two parameter sets from the input stage's run
in high and in low gain. The gain step's noise is not in the model, whose noise
figures are for high gain.

Wake-up
-------

The wake-up is a budget of three parts, taken along the slowest gate:

* the PD buffer, half the 200 ps edge and 0.69 RC for the 500 ohm bench drive and
  each inverter, with the driving device's on-resistance (1/gds of MBP1 and MBN2,
  both on with PD low),
* the ramp of each line that the gate waits for, the charge of the line's own nets
  between the power-down and the active operating points over the line's current
  (VBN by MBN, VBP by MNP, and VBG through the LEG node by MNL and MPG), plus the
  charge of every gate fed from that line over its last stage's current,
* the gate's own settling through its feed, with tau = (feed resistor + line
  resistance) times everything on the gate (CP on GP, CB on G).

The output envelope is settled when the gain is within 1 dB of its final value,
and each of the four gates gets an equal share of that, 0.25 dB. A gate's target
is the level error that moves the gain by its share, 0.25 dB over its sensitivity
from the block runs. The sensitivity is read with the gate moved by 20 mV towards
the side it settles from, because the gain does not move alike on both sides (on
the schematic core GP read -2.3 dB/V from above at tt, and -1.4 dB/V across both
sides). At tt GCN moves the gain by about 26 dB/V, so its target is 10 mV, while G
moves it by about 1 dB/V, so its target is over 200 mV. A gate follows its lines'
ramp T through its RC, so at the end of the ramp it lags by::

    lag = step * tau / T * (1 - exp(-T / tau))

and it settles at ``T + tau ln(lag / target)``, or at T when the lag is already
under its target. With no ramp the lag is the whole step. The gate lines of the
model bench give each part at its corner, for example at tt on the extracted core
(``signoff sim signoff/binbal.toml model --corner tt``):

.. list-table::
   :header-rows: 1

   * - Gate
     - Sensitivity (dB/V)
     - Step (mV)
     - Target (mV)
     - tau (ns)
     - Settled (ns)
   * - GP
     - -5.05
     - 782
     - 49.5
     - 9.26
     - 45.8
   * - G
     - 1.16
     - 832
     - 215.3
     - 11.26
     - 47.7
   * - GSN
     - 4.61
     - 341
     - 54.2
     - 10.14
     - 32.3
   * - GCN
     - 25.88
     - 341
     - 9.7
     - 10.15
     - 49.8

Where the parameters come from
------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - How
   * - gm, gmb, gds, drain noise and Cm of MN1, MP1, MSF, MCS, MSN, MCN
     - ``model_input`` and ``model_balun``, op
     - summed over the fingers of each device, found in the simulated netlist by
       gate and channel nets
   * - on-conductance and capacitance of the gain step's switches
     - ``model_input``, op in each setting
     - gds and the capacitances of the fingers of XMTP, XMTN and XMSH
   * - capacitance of every net
     - the op of each finger's own block
     - cgs + cgsol, cgd + cgdol, cgb, cjd and cjs of every finger, oriented as it
       is biased, plus the extraction's wiring capacitors from the netlist
   * - RF, RD, RS, RP, RB, RSN, RCN, RV, RFL, RSH
     - ``model_passives``
     - each resistor alone with the sizes of the simulated netlist (strips in
       parallel), R at 1 kHz and its body capacitance at 2.4 GHz
   * - CIN, CP, CB, CSB, CO, CFL, CSH, LG, LF, LP
     - ``model_passives``
     - the kit's cap_cmim and the inductor model of ``cells/binbal.spice`` at
       2.4 GHz
   * - line resistance and noise of VBN, VBP, VBG
     - ``model_bias``, AC and noise
     - a test current into the line at 100 kHz, and the line's noise voltage from
       0.3 to 6 GHz
   * - line currents and levels in both states
     - ``model_bias``, op with PD low and high
     - drain currents of MBN, MNP, MNL, MPG, and node levels
   * - gates' levels in both states, and the gain's sensitivity to them
     - ``model_input`` and ``model_balun``
     - op with PD low and high, and AC with each gate as it is and moved by 20 mV
   * - source, loads, PD and LOWGAIN drive
     - the benches
     - 50 ohm, 100 fF on each pin, 500 ohm and 200 ps edges

Because every resistor is read from the simulated netlist, a slip in the layout
moves the model. With the planted fault rd_narrow (the rsil part of RD at half its
width) applied to a copy of the project (``patch -p1 <
tests/faults/rd_narrow.patch``, ``make layout``), ``signoff sim signoff/binbal.toml
model --corner tt`` printed a model imbalance of 3.44 dB against 3.53 dB on
transistors, and a gain at 2.4 GHz of 18.52 dB against 18.56 dB.

Agreement with the transistors
------------------------------

These figures come from the model bench (``model``) and the tran bench of the
release run, ``signoff run signoff/binbal.toml --release``, on the extracted core
with the gain step drawn. The model rows are the Python model with parameters
from the block runs, and the transistor rows are the whole circuit with the
extracted core and the schematic bias bank, as the model bench runs it for the
comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gain at 2.4 GHz, high gain, model (dB)
     - 16.75
     - 16.30
     - 15.87
     - 16.90
   * - Gain at 2.4 GHz, high gain, transistors (dB)
     - 16.82
     - 16.38
     - 15.89
     - 16.98
   * - gain_error_db (dB)
     - 0.0752
     - 0.0764
     - 0.0257
     - 0.0813
   * - Gain at 2.4 GHz, low gain, model (dB)
     - 0.62
     - 0.82
     - 1.45
     - 0.34
   * - Gain at 2.4 GHz, low gain, transistors (dB)
     - 0.67
     - 0.90
     - 1.50
     - 0.37
   * - gain_error_low_db (dB)
     - 0.0496
     - 0.0724
     - 0.0484
     - 0.0220
   * - NF at 2.4 GHz, model (dB)
     - 3.27
     - 2.97
     - 4.12
     - 3.53
   * - NF at 2.4 GHz, transistors (dB)
     - 3.32
     - 2.99
     - 4.14
     - 3.60
   * - NF, greatest from 0.3 to 6 GHz, model (dB)
     - 4.31
     - 3.91
     - 4.90
     - 4.80
   * - Imbalance at 6 GHz, model (dB)
     - 1.02
     - 1.43
     - 1.39
     - 0.53
   * - Imbalance at 6 GHz, transistors (dB)
     - 1.13
     - 1.55
     - 1.51
     - 0.62
   * - Wake-up, model (ns)
     - 50.3
     - 64.0
     - 53.1
     - 41.2
   * - Wake-up, tran bench (ns)
     - 49.5
     - 67.4
     - 60.3
     - 35.3

The model reads the 6 GHz imbalance about 0.1 dB under the transistors and the
noise figure at 2.4 GHz up to 0.07 dB under them at every corner. Its wake-up is
12% under to 17% over the tran bench, and furthest over at ff_hot.

On the schematic core (the same commands with ``--schematic``, with the gain step
at the sizes of its schematic sweeps before it was drawn) the model agreed as
closely:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gain_error_db (dB)
     - 0.0316
     - 0.0379
     - 0.0227
     - 0.0293
   * - gain_error_low_db (dB)
     - 0.0033
     - 0.0152
     - 0.0042
     - 0.0299
   * - Wake-up, model (ns)
     - 48.7
     - 62.6
     - 52.2
     - 39.9
   * - Wake-up, tran bench (ns)
     - 45.7
     - 62.0
     - 55.3
     - 32.4

Sweep over temperature and supply
---------------------------------

``make sweep`` (outside CI) runs the model bench at -40, -10, 27, 55 and 85 C and
1.08, 1.2 and 1.32 V for each process, with the passives of the locked corner of
that process (tt with typical, ss with wcs as in ss_cold, ff with bcs as in
ff_hot). Every point has its own model run. The table below and the plot are
model figures written by ``scripts/model_sweep.py``. They were made on the
redrawn core of the second release, by the earlier bench that took its parameters
from the operating point of the whole circuit, and have not been rerun with the
block runs or on the third release's floorplan. On the third release's extracted
core, before the gain step, the block runs gave the same model gain at 2.4 GHz to
0.01 dB as that earlier bench did in the third release's run, at all four corners
(``signoff sim signoff/binbal.toml model`` in a copy of that tree).

.. include:: model_sweep.rst

.. image:: img/model_sweep.png

The gain at 2.4 GHz moves by less than 0.2 dB from -40 to 85 C at every process
and supply, highest near room temperature. RF and the rsil part of RD rise by about
0.3% per kelvin, which lifts the stage's gain and the common-source half, while the
transistors' gm falls, and the rppd part of RD hardly moves. The gain rises by
about 1 dB from 1.08 to 1.32 V. The noise figure rises with temperature as the
circuit's own noise does.
