Crossings
=========

The locked corners pair slow transistors with wcs passives and fast transistors
with bcs passives, each at the supply that goes with it. The specification's
ranges also allow the other pairings, and we run each block's shortest bench once
at those crossings before the corners count as closed. Every figure here is a
schematic figure (SG13G2 transistors with the kit's rsil, rppd and cap_cmim, and
estimated wire loads).

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors
     - Passives (res, cap, hbt)
     - VDD (V)
     - Temperature (C)
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.08
     - -40
   * - ss_bcs_hot
     - ss
     - bcs
     - 1.08
     - 85
   * - ff_wcs_cold
     - ff
     - wcs
     - 1.32
     - -40
   * - ff_wcs_hot
     - ff
     - wcs
     - 1.32
     - 85
   * - ff_bcs_low_hot
     - ff
     - bcs
     - 1.08
     - 85
   * - sf_low_cold, sf_low_hot
     - sf
     - typical
     - 1.08
     - -40, 85
   * - fs_low_cold, fs_low_hot
     - fs
     - typical
     - 1.08
     - -40, 85

No supply is given for the ss and ff crossings with swapped passives, so they
take 1.08 V for ss and 1.32 V for ff, as the locked corners pair them. The skewed
cases keep typical passives.

Running them
------------

The cases are the corners of ``crossings/binbal_crossings.toml``, which includes
the sign-off configuration and adds nothing else. It sits outside ``signoff/``, so
``make test`` does not run it. ``make crossings`` empties ``build/crossings``, then
runs ``signoff sim`` one case at a time on four benches: ``sparam`` for the input
stage, ``ac`` for the balun, and ``op`` and ``powerdown`` for the bias and
power-down. The ``ac`` bench brings its 30-sample mismatch run (row
``imbalance_6g_mismatch_db``) at every case. ``scripts/crossings.py`` then writes
the tables below from the status and figure that ``signoff sim`` leaves in each
run's ``spec/table.md`` and from the figure line that each bench prints. It judges
nothing itself.

To check that each case really ran at its setting, the script reads the ``.lib``
sections of the MOS, resistor, capacitor and HBT models, the ``.temp`` line and
the ``vdd`` parameter back from every run deck that signoff wrote, and stops if
any of them differs from the case. A missing or unreadable run stops it too. It
exits with status 1 while a binding row is missed, after writing the record. The
36 runs take 78 s of wall time on this machine.

What missed
-----------

Two binding rows miss, both at slow transistors with bcs passives.

``s11_max_db`` is -6.94 dB at ss_bcs_cold (worst at 4.55 GHz) against at most
-7 dB, where ss_cold gives -7.88 dB. The resistor corner sets it. With the
passives split, rsil and rppd at bcs with cap_cmim at wcs gave -6.66 dB, and the
reverse gave -8.34 dB, and 1.32 V in place of 1.08 V gave -7.00 dB. rsil at bcs
makes RF (242 ohm at tt) 14% lower, and more at -40 C, so the input resistance
of the shunt-feedback stage falls further below 50 ohm near 4.5 GHz. The input stage should be tuned with ss_bcs_cold in its set, for
example by a longer RF with LF and LG retuned, to the -9 dB target of the slow
corners.

``headroom_mv`` is 26.0 mV at ss_bcs_hot against at least 50 mV. The balun sinks
leave saturation first (MCN 26.0 mV, MSN 31.4 mV), because the balun sources sit
at 0.208 V and 0.214 V instead of 0.238 V and 0.245 V at ss_hot. The source level
is the replica source, which is the fixed 100 uA of the VBG leg times the rppd
XRSR, so it drops with rppd at bcs, and the sinks' vdss is highest at ss and
85 C. The split runs confirm it: rppd at bcs with cap_cmim at wcs gave the same
26.0 mV, and rppd at wcs with cap_cmim at bcs gave 54.9 mV. At 1.32 V the case
keeps 76 mV. The level should not follow the rppd sheet. A sink unit biased from
VBN in place of XRSR, or a replica current that scales as 1/rppd, would do it.
Raising XRSR by 12% alone would take the VBG PMOS leg below its margin at
ss_hot, as the design notes record for 2.0 kohm.

Three rows are met with little to spare. The imbalance at ss_bcs_cold is 1.85 dB,
and 1.94 dB at the worst of its 30 mismatch samples, against 2 dB. This is the
case that the design review predicted. OUTP falls below OUTN, because gm*RS of
MCS drops with rsil at bcs and slow devices, and the CS gain leans less on RD/RS.
More degeneration (a wider MCS or a larger RS with RD scaled with it) would hold
it. ``headroom_mv`` at ss_bcs_cold is 50.85 mV (MCN again), and ``gain_min_db``
at ss_bcs_hot is 10.50 dB. The stretch row ``phase_error_6g_deg`` is missed at
five cases, worst 11.4 degrees at ff_wcs_hot, as it is at three of the locked
corners.

The misses stand in ``signoff/pending`` under ``crossings`` until they are mended
and the crossings are rerun.

.. include:: crossings_table.rst
