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
the sign-off configuration and adds only the ``compression`` bench, which no row
judges. It sits outside ``signoff/``, so ``make test`` does not run it. ``make
crossings`` empties ``build/crossings``, then runs ``signoff sim`` one case at a
time on six benches: ``sparam`` for the input stage, ``ac`` for the balun, ``op``,
``headroom`` and ``powerdown`` for the bias and power-down, and ``wiring`` for the
drawn core's currents. The ``ac`` bench brings its 30-sample mismatch run (row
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
54 runs took 820 s of wall time on this machine with the extracted core, beside
other runs.

Results
-------

No binding row misses at the nine cases (``make crossings`` on the redrawn,
extracted core, with RLP at 12 ohm). The first run on this core had RLP at 6 ohm
and gave mu of 0.74 near 13.6 GHz at ff_wcs_cold, which the design notes describe
under "Peaking damper on the extracted core". The stretch row
``phase_error_6g_deg`` misses at ff_wcs_cold (6.64 degrees) and ff_wcs_hot
(6.35 degrees), and gates nothing.

The rows with the least room:

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Figure
     - Limit
     - What sets it
   * - ``headroom_mv``
     - ff_wcs_hot, ss_bcs_cold
     - 56.9 mV, 57.2 mV
     - at least 50 mV
     - the VBN diode XMBN at fast and hot, and the sinks at slow and cold
   * - ``imbalance_band_mismatch_db``
     - ff_wcs_cold
     - 1.76 dB (sample 28)
     - at most 2 dB
     - the split at 6 GHz with fast transistors and wcs passives
   * - ``s11_max_db``
     - ff_wcs_cold
     - -9.25 dB
     - at most -7 dB
     - the low band edge, with CIN at wcs
   * - ``idd_pd_ua``
     - ff_wcs_hot
     - 5.48 uA
     - at most 10 uA
     - leakage of the mirror legs at fast and hot
   * - ``em_ratio_max``
     - ff_wcs_hot
     - 0.46
     - at most 0.5
     - the BN spine and the SC turn, at the highest balun current

The least gain is 12.44 dB at ss_bcs_hot, against the 10.5 dB aimed at for the
crossings. ``iref_pd_ua`` stays under 0.09 uA at every case, against 101 uA
before the reference switch.

Probe capacitors for the second gain setting
--------------------------------------------

The second gain setting's switches are budgeted at 40 fF on the input node (LGB),
60 fF at X (LFB) and 30 fF on LFA. ``make probes`` runs ``ac``, ``sparam`` and
``noise`` with kit cparasitic probes of that budget on those nodes (deck
parameter ``probes=1``) at the locked corners and the crossings, on the redrawn,
extracted core, and prints the table below. CI runs the same benches without the
probes.

.. list-table::
   :header-rows: 1

   * - Case
     - gain_min_db
     - imbalance_band_db
     - s11_max_db
     - nf_max_db
     - mu_min
   * - tt
     - 14.41
     - 1.14
     - -9.52
     - 4.30
     - 1.033
   * - ss_cold
     - 13.92
     - 1.57
     - -7.94
     - 3.90
     - 1.036
   * - ss_hot
     - 12.65
     - 1.53
     - -8.12
     - 4.66
     - 1.041
   * - ff_hot
     - 14.75
     - 0.99
     - -9.99
     - 4.79
     - 1.030
   * - ss_bcs_cold
     - 12.63
     - 1.23
     - -7.77
     - 4.70
     - 1.027
   * - ss_bcs_hot
     - 12.44
     - 1.21
     - -8.28
     - 5.40
     - 1.030
   * - ff_wcs_cold
     - 16.23
     - 1.66
     - -9.31
     - 3.40
     - 1.036
   * - ff_wcs_hot
     - 14.90
     - 1.41
     - -10.47
     - 4.06
     - 1.041
   * - ff_bcs_low_hot
     - 13.64
     - 1.02
     - -9.71
     - 5.00
     - 1.030
   * - sf_low_cold
     - 14.26
     - 1.16
     - -8.70
     - 4.10
     - 1.031
   * - sf_low_hot
     - 13.11
     - 1.10
     - -8.91
     - 4.79
     - 1.035
   * - fs_low_cold
     - 14.24
     - 1.17
     - -8.63
     - 4.09
     - 1.031
   * - fs_low_hot
     - 13.11
     - 1.05
     - -8.85
     - 4.77
     - 1.035

With the probes the least gain is 12.65 dB at the locked corners and 12.44 dB at
the crossings, over the 11 and 10.5 dB aimed at. The probes cost S11 most: it
comes to -7.77 dB at ss_bcs_cold, still inside the -7 dB limit, and NF reaches
5.40 dB at ss_bcs_hot, inside 5.5 dB. Those two are the figures the second
setting's switches must be drawn to keep.

Headroom under mismatch and compression at ss_bcs_hot
-----------------------------------------------------

``headroom_mv`` is 61.0 mV at ss_bcs_hot on the extracted core, against 51.0 mV
before the new source level. Over 30 fixed-seed mismatch samples there it runs
from 53.1 to 65.0 mV, with a sigma of 2.84 mV (``signoff sim
crossings/binbal_crossings.toml headroom --corner ss_bcs_hot --samples 30``), so
the worst sample keeps 3.1 mV over the project's 50 mV. The sink MCN sets it in
26 of the 31 runs (the nominal one and 30 samples) and MP1 in the other five.

The input 1 dB compression point at 2.4 GHz at ss_bcs_hot is -16.2 dBm, with a
small-signal gain of 15.6 dB (``signoff sim crossings/binbal_crossings.toml
compression --corner ss_bcs_hot``, extracted core). The bench steps a 2.4 GHz
tone from -40 to -6 dBm of available power, 30 ns a step, and
``binbal/compression.py`` reads the gain over the last 10 ns of each step. The
gain falls by 0.1 dB at -23 dBm and by 1 dB between -18 and -16 dBm.

.. include:: crossings_table.rst
