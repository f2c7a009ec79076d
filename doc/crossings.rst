Crossings
=========

The locked corners pair slow transistors with wcs passives and fast transistors
with bcs passives, each at the supply that goes with it. The specification's
ranges also allow the other pairings, and we run each block's shortest bench once
at those crossings before the corners count as closed. Every figure here comes
from the whole circuit with the extracted core and the schematic bias bank, as in
the sign-off run (signoff labels such runs "schematic", because the bias bank is
not drawn).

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
runs ``signoff sim`` one case at a time on five benches: ``sparam`` for the input
stage, ``ac`` for the balun, and ``op``, ``headroom`` and ``powerdown`` for the
bias and power-down. The ``ac`` bench brings its 30-sample mismatch run (row
``imbalance_6g_mismatch_db``) at every case. ``scripts/crossings.py`` then writes
the tables below from the status and figure that ``signoff sim`` leaves in each
run's ``spec/table.md`` and from the figure line that each bench prints. It judges
nothing itself.

To check that each case really ran at its setting, the script reads the ``.lib``
sections of the MOS, resistor, capacitor and HBT models, the ``.temp`` line and
the ``vdd`` parameter back from every run deck that signoff wrote (or from the
header that a command bench such as ``headroom`` gets), and stops if any of them
differs from the case. A missing or unreadable run stops it too. It
exits with status 1 while a binding row is missed, after writing the record. The
45 runs took 489 s of wall time on this machine with the extracted core.

Results
-------

No binding row misses at the nine cases (``make crossings`` on the extracted
core). The two misses of the first runs on the schematic
(``imbalance_6g_mismatch_db`` at ss_bcs_cold and ``headroom_mv`` at ss_bcs_hot)
were mended in the balun sinks and the VBG replica, as the design notes describe
under "Headroom window at slow and hot corners".

Several rows hold with little to spare:

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Figure
     - Limit
     - What sets it
   * - ``headroom_mv``
     - ss_bcs_hot
     - 51.0 mV
     - at least 50 mV
     - the sink MCN, with the replica source at its lowest
   * - ``gain_min_db``
     - ss_bcs_hot
     - 10.30 dB
     - at least 10 dB
     - the X pole and the balun load at 6 GHz, slow and hot
   * - ``imbalance_6g_mismatch_db``
     - ff_wcs_hot, ss_bcs_cold
     - 1.60 dB, 1.57 dB
     - at most 2 dB
     - the two ends of the spread of the 6 GHz split
   * - ``idd_pd_ua``
     - ff_wcs_hot
     - 5.93 uA
     - at most 10 uA
     - leakage of the mirror legs at fast and hot

The signed split dB(OUTP) - dB(OUTN) at 6 GHz runs from -1.51 dB at ss_bcs_cold
to +1.55 dB at ff_wcs_hot, so the spread is shared evenly. The stretch row
``phase_error_6g_deg`` misses at ss_bcs_cold (7.7 degrees), and gates nothing.

.. include:: crossings_table.rst
