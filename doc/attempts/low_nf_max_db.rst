Noise figure in low gain
========================

The plan bounds the noise figure in low gain at 12 dB from 0.3 to 6 GHz at every
corner (row ``low_nf_max_db``, bench ``noise_low``), beside a gain step of at
least 10 dB over the same band (row ``gain_step_min_db``, bench ``ac_low``). In
low gain the balun's noise is referred to the input through the lower gain of
the input stage, so NF rises with the step. The step is least at the band edges
and largest in mid-band, near 2 GHz, where NF is worst. On the extracted core no
size met both rows at ss_hot, and the step was kept. Three attempts are recorded
here, each from ``signoff sim signoff/binbal.toml ac_low noise_low`` on the
extracted core of that layout, and the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least step (dB)
     - NF in low gain (dB)
   * - 1
     - XCFL 0.49 pF (18 um square), gate PMOS 120 um, shunt switch 50 um, 12 pF
       of shunt plates
     - 9.08 at ss_hot, 9.85 at ss_cold
     - 11.55 at ss_hot, 11.67 at ff_hot
   * - 2
     - Gate PMOS 148 um in two pieces, XCFL 0.6 pF (20 um square)
     - 9.92 at ss_hot
     - 12.24 at ss_hot, 12.19 at ff_hot
   * - 3
     - XCFL 0.79 pF (23 um square)
     - 10.33 at ss_hot
     - 12.65 at ss_hot, 12.57 at ff_hot

Schematic sweeps at ss_hot, ss_cold and ff_hot over XCFL (18 to 30 um square),
the gate PMOS (120 to 150 um), the shunt switch (45 to 65 um) and XRFL (3 to
13 um), with the shunt plates' bottom-plate capacitance put in by hand, found no
knob that bought more than about 1 dB of least step for 1 dB of NF at ss_hot.
XCFL gave about 1.06 dB of step per dB of NF, the gate PMOS 0.86 and the shunt
switch less. A step taken in front of the balun costs its noise in full, so a
lower NF in low gain needs a step that is flatter over the band, which the plates
and feedback of this topology cannot give, or a step taken after the balun.
