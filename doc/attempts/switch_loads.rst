Switch loads of the second gain setting
=======================================

The plan budgets the second setting's switches at 40 fF on the input node, 60 fF
at X and 30 fF on LFA in high gain. The drawn setting adds about 89 fF to the
input node and 225 fF to X, and nothing that the switch-load deck can see to LFA
(``benches/switch_loads.sp``, the core against the core before the setting, both
extracted, four corners). Every high-gain row still holds, but the least gain at
ss_hot fell from 12.96 to 11.06 dB.

X
-

X sees the shunt's switch node (SHB) through the plates, so its load is about the
capacitance of SHB. The bottom plates of 14 pF of MIM sit on Metal5 over the
substrate, about 9,300 um2 at 7.1 aF/um2 in the kit's Magic extraction rules,
which alone is about 66 fF, and the 50 um switch and the gate's far side add to
it. The step at 0.3 GHz needed at least 12 pF (10.3 dB at ss_cold on the
schematic), whose bottom plates are already about 57 fF. The 60 fF budget at X
is therefore out of reach with a shunt through MIM plates, whatever the switch.

Input node
----------

The input node sees the gate's near side through XRFL and XCFL, about 80 fF for
the 148 um PMOS. Three attempts to bring it toward 40 fF were run on the
schematic in a scratch copy of the cells, none of which was drawn. Each row is
``signoff sim signoff/binbal.toml ac_low ac noise_low sparam_low --corner CORNER
--schematic``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from the drawn sizes
     - Least step (dB)
     - Least high gain (dB)
     - Low-gain NF (dB)
   * - drawn sizes
     - PMOS 148 um, XCFL 25 um, XRFL 2 x 12 um
     - 12.02 at ss_hot, 11.84 at tt
     - 13.34 at ss_hot, 14.89 at tt
     -
   * - 1
     - PMOS 72 um (about 40 fF on each end)
     - 9.29 at ss_hot, 9.38 at tt
     - 13.98 at ss_hot, 15.58 at tt
     -
   * - 2
     - PMOS 72 um, XCFL 32 um (1.5 pF)
     - 9.46 at ss_hot (6 GHz), 9.40 at tt (0.3 GHz)
     - 13.98 at ss_hot
     - 10.78 at ss_hot
   * - 3
     - PMOS 72 um, XCFL 32 um, XRFL 2 x 4 um
     - 9.38 at ss_hot, 9.72 at ss_cold, 10.17 at tt
     - 13.98 at ss_hot
     - 10.94 at ss_hot

Halving the gate buys about 0.65 dB of high gain on the schematic and costs 2.6
to 2.7 dB of step, and neither a larger XCFL nor a shorter XRFL gives it back at
the slow corners. The extracted core reads the step about 1.8 dB under its
schematic at ss_hot (10.18 against 12.02 dB), so a schematic step near 10 dB
would miss once drawn. A PMOS at 0.67 V has about 19 kohm um at ss_cold, where an
NMOS held at VSS through blocking plates would have about 0.79 kohm um (operating
point of a 10 um device at ss_cold), but the blocking plates must pass 0.3 GHz and
their own bottom plates would load the input node again. The budget stands open
in ``signoff/pending``.
