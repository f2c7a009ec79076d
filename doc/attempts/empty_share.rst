Empty share of the core
=======================

The plan asks that under 5% of the core lie more than 2 um from any drawn shape
(Activ, GatPoly, Metal1 to Metal5 and TopMetal1), so that the floorplan leaves no
empty band. ``make layout`` prints the share. Three attempts are recorded here,
and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Empty share
   * - 1, second release
     - The input and bypass banks centred on the core's height and the gate-bus
       zones trimmed, after the gate buses had raised the transistor column to
       141.7 um beside banks of 126 to 128 um (design notes, "Empty share after the
       gate buses").
     - 11.6% to 9.91% (``make layout`` of that core)
   * - 2, moved pins
     - The floorplan of the third release: the input stage and RLP along the
       bottom edge, the bypass bank in one row along the top, the output plates
       stacked at the right edge and the power-down row above CP. The wiring
       changes that followed it for the 1 ohm bound filled part of the balun
       column.
     - 10.52%, then 9.59%
   * - 3, taller input plates
     - The four CIN plates drawn 62 x 67.5 um instead of 62 um square, as tall as
       the core, which removes the strip above the input bank and raises CIN from
       23 to 25 pF.
     - 7.88%

What is left after attempt 3 (``make layout``, regions of the empty area more than
2 um from any shape):

.. list-table::
   :header-rows: 1

   * - Region
     - Area (um2)
     - Why it is empty
   * - above the power-down row, x 137 to 201 um, y 109 to 139 um
     - 1,804
     - the row and its gate feeds are 23 um tall and the bias pins sit on the top
       edge at its left end, while CP below it and the core beside it are taller
   * - foot of the channel, x 402 to 458 um, y 0 to 38 um
     - 1,155
     - RD and RDP hang from the VDD spine above it, and nothing else belongs near
       BP there
   * - above the OUTP plate, x 460 to 513 um, y 117 to 139 um
     - 1,138
     - the two 51.6 um output plates and the pin resistors between them are 117 um
       tall, and the plates must stay equal for the balance
   * - inside the balun column and smaller gaps
     - 1,519
     - gaps between the balun row, its band and the sink rows

The core's height (138.8 um) is set by the bypass row along the top over the
balun column. Taking the last 2,050 um2 out needs either a core about 15 um lower,
with CSB on two rows of smaller plates and the balun column rebuilt beside them,
or blocks of real function in the three corners above. Neither was drawn in this
release. Drawing idle metal there would only satisfy the count.

The second gain setting's column (``make layout`` after it) brought the share to
7.18%. Its lower plates cover the buffer and the space over the gate, and its
upper plates take the top strip that the column opens, so the empty area grows
by about 740 um2 (to 6,359 um2), mostly above XCFL and between the lower plate
and RLP, while the core grows by 17,350 um2. The three regions above stay, the
last two shifted right with the column.
