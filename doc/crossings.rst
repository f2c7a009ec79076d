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
crossings`` empties ``build/crossings``, then runs ``signoff sim`` on eight
benches, the nine cases of each bench side by side on one core each: ``sparam``
and ``noise`` for the input stage, ``ac`` for the balun, ``op``, ``headroom``,
``powerdown`` and ``feeds`` for the bias, the gate feeds and power-down, and
``wiring`` for the drawn core's currents. The ``ac`` bench brings its 30-sample
mismatch run (row ``imbalance_6g_mismatch_db``) at every case.
``scripts/crossings.py`` then writes the tables below from the status and figure
that ``signoff sim`` leaves in each run's ``spec/table.md`` and from the figure
line that each bench prints. It judges nothing itself.

To check that each case really ran at its setting, the script reads the ``.lib``
sections of the MOS, resistor, capacitor and HBT models, the ``.temp`` line and
the ``vdd`` parameter back from every run deck that signoff wrote (or from the
header that a command bench such as ``headroom`` gets), and stops if any of them
differs from the case. A missing or unreadable run stops it too. It
exits with status 1 while a row is missed, after writing the record. The 72 runs
took 323 s of wall time on this machine with the extracted core of the second gain
setting, eight at a time (``make crossings JOBS=8``).

Results
-------

No row of the eight benches misses at the nine cases (``make crossings`` on the
extracted core with the second gain setting drawn, LOWGAIN low), and the stretch
row ``phase_error_6g_deg`` is met too (5.83 degrees at worst, ff_wcs_cold). The
benches run in high gain only; the low-gain benches were not run at the
crossings. The gain step of the second setting fails at fs_low_cold and
fs_low_hot: it falls below 10 dB there (datasheet, section "Second gain
setting"). On the third release's floorplan, before the second setting, the
first run had one miss, ``em_ratio_max`` 0.510 at ff_wcs_hot
on a narrow link where SC turns into its spine, which the design notes describe
under "A corner that the bench reads as a neck". Before it, a single sparam run
at the crossings gave ``mu_cm_min`` 0.973 at 12.3 GHz at ff_wcs_cold with RLP at
12 ohm ("Peaking damper after the pins moved"). Both were mended and the record
below was made again.

The rows with the least room:

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Figure
     - Limit
     - What sets it
   * - ``nf_max_db``
     - ss_bcs_hot
     - 5.42 dB
     - at most 5.5 dB
     - the bottom of the band (0.3 GHz) with slow transistors, hot
   * - ``em_ratio_max``
     - ff_wcs_hot
     - 0.462
     - at most 0.5
     - a BN strap of Metal4 in the balun column, at the highest balun current
   * - ``headroom_mv``
     - ff_wcs_hot, ss_bcs_cold
     - 56.9 mV, 57.2 mV
     - at least 50 mV
     - the VBN diode XMBN at fast and hot, and the sinks at slow and cold
   * - ``feed_tau_max_ns``
     - ff_wcs_hot
     - 18.1 ns
     - at most 20 ns
     - GP, with CP multiplied by the stage's gain
   * - ``imbalance_band_mismatch_db``
     - ff_wcs_cold
     - 1.69 dB (sample 2)
     - at most 2 dB
     - the split at 6 GHz with fast transistors and wcs passives
   * - ``signal_r_max_ohm``
     - the hot cases
     - 0.930 ohm
     - at most 1 ohm
     - BN from the far balun piece to its output plate, metal sheets at 85 C
   * - ``idd_pd_ua``
     - ff_wcs_hot
     - 5.48 uA
     - at most 10 uA
     - leakage of the mirror legs at fast and hot

The least gain is 10.93 dB at ss_bcs_hot, against the 10.5 dB aimed at for the
crossings (12.66 dB at ss_bcs_cold before the second setting, whose switches
load the input node and X with about 89 and 225 fF). S11 is at most -9.37 dB
(ss_bcs_cold). ``iref_pd_ua`` stays under
0.09 uA at every case, against 101 uA before the reference switch. Both mu rows
read their least value at 0.1 GHz (1.027 at ss_bcs_cold).

Probe capacitors for the second gain setting
--------------------------------------------

The second gain setting's switches are budgeted at 40 fF on the input node (LGB),
60 fF at X (LFB) and 30 fF on LFA. ``make probes`` runs ``ac``, ``sparam`` and
``noise`` with kit cparasitic probes of that budget on those nodes (deck
parameter ``probes=1``) at the locked corners and the crossings, on the extracted
core of the moved floorplan with its drawn tracks, and ``scripts/probes.py``
writes the table below from the runs. CI runs the same benches without the
probes.

.. include:: probes_table.rst

The record below was made on the third release's floorplan, before the second
setting was drawn, and has not been rerun since. The drawn switches add about
89 fF to the input node and 225 fF to X, more than the budget these probes stand
for, and the crossings above are the run with the switches in place.

No row misses with the probes. The least gain is 13.07 dB (ss_hot) at the locked corners and
12.67 dB (ss_bcs_cold) at the crossings, over the 11 and 10.5 dB aimed at. S11 is thinnest at
ss_bcs_cold (-7.94 dB, against -7.77 dB on the core before the pins moved) and
NF at ss_bcs_hot (5.41 dB against the limit of 5.5 dB, 5.41 dB without the probes
too), so the drawn tracks of this floorplan leave the whole budget of 40, 60 and
30 fF to the second setting's switches. NF at ss_bcs_hot is the figure those
switches must be drawn to keep, and it is set by the bottom of the band rather
than by the probes.

Headroom under mismatch and compression at ss_bcs_hot
-----------------------------------------------------

``headroom_mv`` is 61.0 mV at ss_bcs_hot on the extracted core of the moved
floorplan, against 51.0 mV before the new source level of the second release.
Over 30 fixed-seed mismatch samples there it runs from 52.8 to 65.1 mV, with a
sigma of 3.23 mV (``make headroom-mismatch``, 76 s on one core), so the worst
sample keeps 2.8 mV over the project's 50 mV.

The input 1 dB compression point at 2.4 GHz at ss_bcs_hot is -16.1 dBm, with a
small-signal gain of 15.6 dB (``make compression``, extracted core, about 25
minutes on one core). The bench steps a 2.4 GHz
tone from -40 to -6 dBm of available power, 30 ns a step, and
``binbal/compression.py`` reads the gain over the last 10 ns of each step. The
gain falls by 0.2 dB at -23 dBm and by 1 dB between -18 and -16 dBm.

.. include:: crossings_table.rst
