Design notes
============

Each note is a failure met while building the first cut, with its cause and fix.
Figures are from the schematic, from ``signoff sim`` runs of the named bench.

Sink unit too dense for the headroom
------------------------------------

The balun sinks were first planned as 40 units of a 10 um by 0.5 um NMOS at
100 uA. At 10 uA/um that unit has a vdss of about 0.20 V at tt, so the balun
sources had to sit at 0.25 V or more, which pushed VBG too close to VDD at
ss_cold. The unit is now 20 um by 0.5 um (5 uA/um), each sink is 800 um wide, and
the VBN diode in the bias bank is one such unit. The sink gate is 3.3 pF, fed
through 2.6 kohm.

Sinks mirrored short of 4 mA
----------------------------

With a plain diode on VBN, the diode sat at about 0.4 V while the sinks sat at
0.21 V, so each sink carried 3.5 mA. An rppd (RDROP) now sits between the gate and
drain of the diode, so the diode sees nearly the sinks' vds. At 1.5 kohm the diode
itself had only 7.6 mV of margin at ff_hot (bench ``op``), because its gate-source
voltage falls there. At 0.8 kohm the diode keeps 71 mV at ff_hot and the halves
carry 3.9 mA each at tt.

VBG leg out of saturation at ss_cold
------------------------------------

The PMOS leg that feeds the MSF replica was first gated from VBP. At the VBP
overdrive its vdss is near 0.2 V, and ss_cold leaves it only about 0.18 V. The leg
now has its own wide PMOS diode at 1 uA/um, fed 100 uA from VBN, so its vdss stays
near the weak-inversion floor. This costs about 110 uA from VDD.

With a 2.0 kohm replica source resistor the leg still had only 41 mV at ss_hot.
At 1.9 kohm it keeps 61 mV, and the sinks keep at least 55 mV at every corner.
VDD - VBG is 0.20 V at ss_cold, short of the 0.25 V of the plan. VBG is the
balun source level plus the gate-source voltage of MSF, and a lower VBG needs a
wider MSF, which at 640 um put 0.86 pF on X and cost 36 degrees of phase at
6 GHz. We kept 240 um and hold the leg to the 50 mV margin row instead.

IREF and VBN as two pins
------------------------

The first bias cell had both an IREF and a VBN pin on one net, joined by a 2 ohm
rsil, because a subcircuit cannot give one net two pins without a device. The
strap had no purpose in the layout, so the bias cell now has IREF alone, and
IREF is the VBN line in binbal_core.

Input stage stability on its own
--------------------------------

The shunt-feedback stage alone, with stand-in loads, has mu down to 0.966 near
11 GHz. A kick into X rings down within 4 ns, and mu of the whole LNA from RFIN
to the differential output is at least 1.21 at every corner (bench ``sparam``),
because the balun isolates the output. Raising mu of the stage alone cost
0.1 to 0.2 dB of NF and about 0.5 dB of gain, so we left it.

Gain margin at ss_hot
---------------------

The least gain is 10.34 dB at ss_hot, at 6 GHz, where the X pole and the balun
input capacitance (about 0.4 pF through CB) take 7 dB off the low-band gain. A
series peaking inductor between X and CB raised the least gain by 1.1 dB at
0.5 nH, but S11 at 6 GHz rose to -6.9 dB at ss_hot without retuning LG, LF and RF,
so it was not taken in this cut. The margin has to grow before the core is
extracted.

CSB larger than one MIM device allows
-------------------------------------

The first layout drew CSB as one 172 um plate, as the schematic had it. The DRC
of binbal_core (``signoff run signoff/binbal_core.toml --only drc``) flagged
MIM.g, which allows at most 5625 um2 of MIM in one device. CSB is now six plates
of 70.3 um (44.5 pF in all) in both the schematic and the layout, placed in two
columns at the right edge of the core.

Substrate and well ties too far apart
-------------------------------------

The first rows had a single substrate tie at their left end. DRC then found 21
LU.b errors (N+ active more than 20 um from a pSD tie) on the sinks and the balun
pair, and one LU.a error on MP1, whose far end was more than 20 um from its well
tie. Every NMOS piece now has a tie on each side, the balun row has its own VSS
track for its ties, the sinks are drawn as 20 pieces of 20 fingers each (about
18 um wide) instead of 10 pieces of 40, and MP1 has an ntap at both ends.

Via stack pads below the minimum area
-------------------------------------

The kit's via_stack PCell draws the metals between its bottom and top layer at
the size of the cuts. A stack from Metal1 to Metal3 therefore leaves a Metal2 pad
of 0.06 um2, and DRC found 105 M2.d and 5 M3.d errors (minimum area 0.144 um2).
The script adds a 0.6 by 0.4 um pad on every intermediate Metal2 to Metal4 layer.

OUTN coupled to SC over the sinks
---------------------------------

The first routing ran both sink drain tracks, OUTN and SC, over every sink piece,
so each track lay over the other half's drain plates. The extracted core then had
160 fF between OUTN and SC, and the least gain at tt was 10.43 dB (bench ``ac``,
extracted). OUTN now runs above the sink rows and SC below them, which leaves no
coupling between the two worth listing, and the least gain at tt is 10.57 dB with
0.80 dB of imbalance at 6 GHz (bench ``ac``, extracted). OUTN and SC still carry
about 320 fF of wiring each, most of it to VSS and the sink gates.

Least gain on the extracted core
--------------------------------

With the extracted core in place, the least gain (bench ``ac``, at 6 GHz) is
10.57 dB at tt, 11.08 dB at ff_hot, 9.84 dB at ss_cold and 9.21 dB at ss_hot, so
the row misses at both slow corners. S11 stays within its limit (-7.44 dB at
ss_cold is the worst, bench ``sparam``). Against the wire-load estimates, the
extraction gives less capacitance on the input node (42 fF instead of 150 fF) and
on X (69 fF instead of 100 fF), and more on OUTN, SC and G (about 320, 330 and
140 fF instead of 30 fF each). The input stage and balun sizes have to be tuned
again against the extracted netlist, and the row is listed as pending until then.

Bench fixes
-----------

- ``meas`` does not work on noise vectors in ngspice, so the noise bench finds the
  worst point with a loop.
- A decade sweep from 0.3 GHz ended at 5.986 GHz, short of the band edge. The ac,
  noise and sparam benches sweep linearly, so both band edges are points.
- PSP reports vds and vdss of a PMOS as positive magnitudes, so the first ``op``
  bench gave negative margins for every PMOS. The bench now takes the difference
  of the magnitudes for both device types.
