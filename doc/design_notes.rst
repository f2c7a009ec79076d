Design notes
============

Each note is a failure met while building binbal, with its cause and fix. Figures
are from ``signoff sim`` runs of the named bench, on the schematic unless the note
says they are from the extracted core.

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

S11 at slow transistors with bcs resistors
------------------------------------------

The crossings run (``make crossings``, bench ``sparam``) gave S11 of -6.94 dB at
ss_bcs_cold, at 4.55 GHz, on the schematic. RF is rsil, so at bcs and -40 C it is
at least 14% below its 242 ohm and the input resistance drops. The input stage was
then re-sized for gain margin (RF 210 ohm, LF 8.4 nH, LG 1.0 nH, more current in
MN1 and MP1), and the same crossing now gives -9.72 dB (``make crossings``,
schematic with wire-load estimates).

Balun sinks at ss_bcs_hot
-------------------------

The same run gave 26 mV of vds - vdsat on MCN at ss_bcs_hot (bench ``op``,
schematic). The balun sources follow the replica source, which is a fixed 100 uA
in the rppd XRSR, so they sit 30 mV lower with rppd at bcs, where the sinks' vdss
is highest. Wider sinks (900 um, 3.3 uA/um) with a stiffer replica leg mended it,
as the notes below describe. With the 10 um sink fingers and RDROP and RSR retuned
for them, the sinks keep 50.5 mV at ss_bcs_hot, and the least margin at the locked
corners is 55.6 mV, on XMPG at ss_hot (bench ``op``, schematic). The room between
the sinks and XMPG is about 110 mV in all, and the 30 mV that rppd moves the
source level takes most of what is left, so a level that does not follow the
rppd sheet is the mend to take if either side has to move again.

CSB larger than one MIM device allows
-------------------------------------

The first layout drew CSB as one 172 um plate, as the schematic had it. The DRC
of binbal_core (``signoff run signoff/binbal_core.toml --only drc``) flagged
MIM.g, which allows at most 5625 um2 of MIM in one device. CSB was then split
into six plates of 70.3 um in both the schematic and the layout. The final design
has four plates of 62 um, in two columns at the right edge of the core.

Substrate and well ties too far apart
-------------------------------------

The first rows had a single substrate tie at their left end. DRC then found 21
LU.b errors (N+ active more than 20 um from a pSD tie) on the sinks and the balun
pair, and one LU.a error on MP1, whose far end was more than 20 um from its well
tie. Every NMOS piece of those rows got a tie on each side, the balun row got its
own VSS track for its ties, and MP1 got an ntap at both ends. The sinks were then drawn as
20 pieces of 20 fingers (about 18 um wide). With 10 um fingers they are now 12
pieces of 15 fingers, 13.5 um wide.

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

Least gain on the first drawing
-------------------------------

With the first drawing in place, the least gain (bench ``ac``, at 6 GHz, extracted
core) was 10.57 dB at tt, 11.08 dB at ff_hot, 9.84 dB at ss_cold and 9.21 dB at
ss_hot, so the row missed at both slow corners. Against the wire-load estimates,
the extraction gave less capacitance on the input node (42 fF instead of 150 fF)
and on X (69 fF instead of 100 fF), and more on OUTN, SC and G (about 320, 330 and
140 fF instead of 30 fF each). The redraw below and the re-sized input stage
brought the least gain to 10.8 dB at ss_hot.

Drain plates and long tracks on the balun nets
----------------------------------------------

The first drawing covered every device with a Metal2 plate on its drains and ran
every row track over the full row. The redraw for the final sizes takes each drain
finger to its track on its own, through a via and a narrow Metal2 stub, and ends
every track at its last connection. The signal tracks (IN, X, G, OUTN, SC, OUTP)
are 0.42 um wide with 1.5 um to their neighbours, and the OUTN and SC spines are
3 um apart. Wiring capacitance per net, from ``signoff extract
signoff/binbal_core.toml`` (sum of the extracted capacitors on the net):

.. list-table::
   :header-rows: 1

   * - Net
     - First drawing
     - Final drawing
     - Largest part, final drawing
   * - Input node (LGB)
     - 42 fF
     - 37 fF
     - 26 fF to VSS
   * - X (LFB)
     - 69 fF
     - 72 fF
     - 37 fF to VSS, 21 fF to VDD
   * - OUTN
     - 323 fF
     - 125 fF
     - 68 fF to VSS, 26 fF to GSN
   * - SC
     - 326 fF
     - 128 fF
     - 78 fF to VSS, 21 fF to OUTP
   * - G
     - 138 fF
     - 109 fF
     - 79 fF to VSS

Most of what is left on OUTN and SC is the sinks' own first metal. Their drain
fingers run beside the source fingers and gates over the whole 900 um, whatever
the finger length. The CB bottom plate puts about 40 fF of G on the substrate.

MP1 halves too far from their well ties
---------------------------------------

With 40 fingers in each half of MP1 (20.7 um) and an ntap only at the two ends of
the pair, DRC gave two LU.a errors in the middle of the pair (``signoff run
signoff/binbal_core.toml --only drc``). A third ntap now sits between the halves.

Balance at 6 GHz on the extracted core
--------------------------------------

With the final drawing, the amplitude imbalance at 6 GHz is 1.15 dB at tt and
2.33 dB at ss_hot (bench ``ac``, extracted core), against 0.41 and 1.53 dB on the
schematic. The split is positive, so OUTN falls behind OUTP. OUTN carries 125 fF
of wiring against 39 fF on OUTP, and most of it comes with the sinks. The least
gain is 12.29 dB at tt and 11.17 dB at ss_hot (14.83 and 13.84 dB on the
schematic). RD was then shortened from 42.4 um to 38 um (37 to 33 ohm), which
moves the split down by about 0.7 dB at every corner. A sweep of the ``ac`` bench
over the locked corners and the crossings (extracted core, no mismatch) put the
split at +1.62 dB at ss_hot and -1.5 dB at ss_bcs_cold with RD at 38 um, the two
ends of the spread, at the cost of 0.35 dB of least gain.

Bench fixes
-----------

- ``meas`` does not work on noise vectors in ngspice, so the noise bench finds the
  worst point with a loop.
- A decade sweep from 0.3 GHz ended at 5.986 GHz, short of the band edge. The ac,
  noise and sparam benches sweep linearly, so both band edges are points.
- PSP reports vds and vdss of a PMOS as positive magnitudes, so the first ``op``
  bench gave negative margins for every PMOS. The bench now takes the difference
  of the magnitudes for both device types.
- At ss_bcs_cold the power-down current is 0.25 pA, which signoff took for a
  figure printed without its unit prefix and left unmeasured. The ``powerdown``
  bench now lists ``idd_pd_ua`` under ``as_printed``.

Balun load limits the gain at 6 GHz
-----------------------------------

With the first cut the least gain was 10.34 dB (bench ``ac``, ss_hot, 6 GHz,
schematic). An AC current driven into X with the source at rest shows 0.71 pF on
X at 6 GHz at tt, and 0.47 pF of it comes through CB from the two balun gates at
4 mA and 240 um each. Widening MN1, MP1 and their replicas by 1.4 times raised the
least gain by only 0.23 dB, because the first stage then loads its own input and
output as much as it gains.

The balun now runs at 3 mA a side with MSF and MCS at 180 um, so the current
density and the source levels stay where they were. The sinks are 30 VBN units
and the VBG replica is MSF divided by 30. The freed current goes to the first
stage (MN1 168 um, MP1 160 um, 6.8 mA at tt), and RF, LF, LG and RD were
retuned with it. The least gain is now 11.77 dB at ss_hot and supply current at tt
is 13.6 mA.

Noise contributors
------------------

Shares of F - 1 by device, from ``.noise`` on the schematic with the final sizes.
The deck is the ``noise`` bench with its analysis replaced by
``noise v(outp, outn) vsrc lin 2 0.3G 6G 1``, then ``setplot noise1`` and the
per-device ``onoise_*`` vectors. Each share is the device's output noise power
over the squared gain from the source EMF, divided by 4kT0 times 50 ohm.

.. list-table::
   :header-rows: 1

   * - Device
     - ff_hot 0.3 GHz
     - ff_hot 6 GHz
     - ss_hot 0.3 GHz
     - ss_hot 6 GHz
   * - MP1
     - 0.370
     - 0.266
     - 0.458
     - 0.423
   * - MN1
     - 0.254
     - 0.216
     - 0.332
     - 0.334
   * - RF
     - 0.425
     - 0.162
     - 0.376
     - 0.189
   * - RP
     - 0.184
     - 0.051
     - 0.103
     - 0.025
   * - RSN
     - 0.149
     - 0.022
     - 0.080
     - 0.020
   * - LG
     - 0.118
     - 0.122
     - 0.118
     - 0.124
   * - RD
     - 0.076
     - 0.107
     - 0.073
     - 0.199
   * - MSF, MCS, MSN
     - 0.043
     - 0.169
     - 0.047
     - 0.306
   * - F - 1, all devices
     - 2.008
     - 1.186
     - 1.831
     - 1.750
   * - NF
     - 4.78 dB
     - 3.40 dB
     - 4.52 dB
     - 4.39 dB

The first stage (MP1, MN1 and RF) is 52 to 60 % of F - 1 everywhere. With the
first cut it was the same share of a larger total (F - 1 of 2.16 at ff_hot and
0.3 GHz), so its current went up by 40 %, and RF could then be shortened for
gain at 6 GHz while NF at ff_hot fell from 5.00 to 4.78 dB. The gate feeds RP and
RSN are the next largest at 0.3 GHz. The 1.5 kohm of RP is held by its time
constant, and RSN at 13 um gained only 0.04 dB, so both were kept.

Small CSB moves the phase error to the low band
-----------------------------------------------

A smaller CSB leaves part of RS undecoupled at 6 GHz, so the CS half gains phase
lead there. With 45 um plates the phase error at 6 GHz fell to 4.9 degrees at
ss_hot (bench ``ac``, schematic), but the CS gain at 0.3 GHz fell with it, to 9.6
to 10.2 dB of amplitude imbalance and 37 degrees of phase error at the low band
edge. We hold the whole band to the imbalance of the first cut, so CSB is sized
by the low band. With the final balun (schematic, worst of the four corners):

.. list-table::
   :header-rows: 1

   * - CSB plate
     - Total MIM
     - Imbalance at 0.3 GHz
     - Phase error at 6 GHz
     - Phase error, worst in band
     - NF, worst
   * - 80 um (9.6 pF)
     - 29,000 um2
     - 4.4 dB
     - 9.3 deg
     - 32.9 deg
     - 4.95 dB
   * - 100 um (15 pF)
     - 32,600 um2
     - 2.9 dB
     - 9.9 deg
     - 26.3 deg
     - 4.86 dB
   * - 120 um (21.6 pF)
     - 37,000 um2
     - 2.1 dB
     - 10.2 deg
     - 20.3 deg
     - 4.82 dB
   * - 160 um (38.4 pF)
     - 48,200 um2
     - 1.4 dB
     - 10.5 deg
     - 12.5 deg
     - 4.78 dB

Narrower MCS for phase
----------------------

A narrower MCS puts less capacitance on OUTP, and at 160 um against a 180 um
follower the phase error at ss_hot fell from 10.5 to 8.5 degrees. Its higher
gate-source voltage lowers SC by the same amount, so MCN kept only 51 mV of
margin at ss_hot (bench ``op``). MCS stays equal to MSF.

Four CIN plates are enough
--------------------------

The first cut asked for at least 30 pF of CIN at bcs. With the retuned input
stage, four 62 um plates (20.8 pF at bcs) give S11 of -9.70 dB at 0.3 GHz at
ff_hot and NF of 4.78 dB there (benches ``sparam`` and ``noise``). Three plates
of 66 um gave -8.75 dB and 4.87 dB, so four are kept.

Gate feed time constants with the line resistance
-------------------------------------------------

We measure each feed's time constant by driving an AC current into the gate,
with the resistance taken at 1 kHz and the pole at 1 MHz, so the line's own
source resistance is included. The VBG line looks like the replica diode plus
RSR, about 2.6 kohm, which is twice RB. With it, G settles with 23 to 33 ns
(first cut 23 to 33 ns, final design the same within 0.4 ns), over the 20 ns of
the plan. RB alone against the 8.2 pF on G gives 10.6 ns at ss_cold. Wake-up is
not affected, because the sinks set the balun currents, so a G offset only moves
the source levels. The other feeds were below 12.1 ns at every corner (MP1 gate
11.9 ns at ss_cold, sink gates 8.6 ns) in that first cut, with the gate resistance
taken at 1 kHz. That figure no longer holds. In the whole active circuit the
input node follows X through RF, so CP is multiplied by the stage's gain, and the
MP1 gate (GP) is the slowest feed (see "Gate-feed time constants in the whole
circuit" below).

Headroom window at slow and hot corners
---------------------------------------

The crossings run gave 30.5 mV on MCN at ss_bcs_hot (bench ``op``, schematic).
The sinks need their source level at least 50 mV above a vdss that depends mostly
on temperature (0.12 V cold, 0.18 V hot with 600 um sinks), while the VBG PMOS
leg XMPG needs VBG low enough for its own 50 mV at ss_hot. The level is the leg
current times the rppd XRSR, so it is 30 mV lower at bcs than at wcs, and with
600 um sinks the window at ss and 85 C was 5 mV narrower than that spread. No
value of XRSR could hold both ends.

Shorter sinks (0.3 um and 0.35 um, with every VBN unit shortened to match) lowered
vdss by 13 to 18 mV, but their output conductance loads the follower. The least
gain at ss_hot fell to 11.48 dB and the 6 GHz split moved by +0.65 dB at
ss_bcs_cold and +1.19 dB at ff_wcs_hot (bench ``ac``, schematic), so the spread
grew. The sinks stayed at 0.5 um and went to 900 um (30 units of 30 um), which
lowers vdss at ss_hot by 15 mV. The VBG leg went to 0.5 uA/um, which lowers its
own vdss by 12 mV. With XRSR retuned, ``headroom_mv`` is 51.4 mV at ss_hot
(XMPG) and 53.0 mV at ss_bcs_hot (MCN). The margin is still thin, because the
level still follows the rppd sheet.

Bias leg leakage in power-down
------------------------------

With the VBG leg at 1000 um and l=0.25 um, the power-down current at ff_hot was
10.29 uA (bench ``powerdown``, schematic), since the leg's gate floats close to
VDD but not onto it once VBN is clamped. At l=0.5 um it is 9.53 uA at ff_hot and
9.58 uA at ff_wcs_hot. A clamp on the leg gate would remove most of it, but the
bias bank has no power-down input.

Stiffer VBG line for the G feed
-------------------------------

The G feed time constant was 23 to 33 ns with the line resistance included
(note "Gate feed time constants with the line resistance"). The VBG replica now
carries 500 uA (MSF divided by 6, XRSR a fifth of its old value), so the line
looks like about 0.6 kohm, and RB went from 1.17 to 0.9 kohm. Measured the same
way on the schematic, G settles with these time constants:

.. list-table::
   :header-rows: 1

   * - Corner
     - Resistance
     - Capacitance
     - Time constant
   * - tt
     - 1.45 kohm
     - 6.71 pF
     - 9.7 ns
   * - ss_cold
     - 1.53 kohm
     - 7.65 pF
     - 11.7 ns
   * - ss_hot
     - 1.58 kohm
     - 7.62 pF
     - 12.0 ns
   * - ff_hot
     - 1.35 kohm
     - 5.80 pF
     - 7.8 ns

The wider sinks put 3.4 pF on each sink gate, so that feed is now 11.9 ns at
ss_cold and 12.1 ns at ss_hot, up from 8.6 ns. The extra 400 uA costs 0.5 mW.

Mirror leakage in power-down at ff_hot
--------------------------------------

With the stiffer VBG leg the power-down current at ff_hot rose to 9.53 uA (bench
``powerdown``, schematic), close to the 10 uA limit. An operating point of the
power-down state showed 4.3 uA in the seven VBP units (XMNP) and 3.3 uA in the
VBG leg (XMPG mirroring the leakage of XMNL five times), because the 4 um VBN
clamp left VBN at 15 mV while it sank the 100 uA reference. The clamp is now
16 um, VBN sits at 4 mV, and the current at ff_hot is 7.53 uA. Wake-up did not
move (49.5 ns at ss_cold, bench ``tran``).

Leakage of the mirror legs with 10 um fingers
---------------------------------------------

With the sink unit in 10 um fingers, the power-down current at ff_hot was
12.7 uA on the extracted core (bench ``powerdown``), against 7.5 uA on the
schematic with 2 um fingers. An operating point of the power-down state put 6.0 uA
in the seven VBP units (XMNP) and 4.5 uA in XMPG. The wider fingers have a lower
threshold, and each mirror leg leaks about 0.8% of its active current at ff_hot
with its gate at the 4 mV of the clamped VBN. XMPG had no clamp of its own, so it
mirrored the leakage of XMNL five times. The bias bank now takes PDB from the core
and a small PMOS (XMCLG) holds LEG at VDD in power-down, and the VBP line has four
units instead of seven, with the VBP diode at MP1 divided by 17.8 so that MP1
still gets 7 mA. The current at ff_hot is 5.9 uA (schematic) and the least
margin stays at 55.6 mV (XMPG at ss_hot).

Margins on the extracted core
-----------------------------

The ``op`` bench printed vds - vdss of each device by its schematic name, and the
extracted core has none of those names (Magic numbers every finger), so the
headroom row was not measured on the first run with the layout. The margins now
come from a command bench (``headroom``), which reads the netlist that signoff
simulates, finds every transistor whose gate is not a power-down net and probes
each finger by its own name. On the extracted core that is 531 fingers, and the
least margin at ss_hot is 55.6 mV, the same as on the schematic, because a
capacitance-only extraction leaves the operating point alone.

CSB plates and the low-band balance
-----------------------------------

CSB sets how much of RS stays undecoupled at the low band edge, so it sets the
split dB(OUTP) - dB(OUTN) at 0.3 GHz. A sweep of 62 um plates (bench ``ac``,
``--schematic --samples 0``, with RD at 42.4 um and no wire-load estimates) gave
the worst split over the locked corners below, with NF within 0.03 dB of each
other:

.. list-table::
   :header-rows: 1

   * - CSB plates
     - MIM of all plates
     - Worst split at 0.3 GHz
   * - 4
     - 38,000 um2
     - -1.58 dB (ff_hot)
   * - 5
     - 41,800 um2
     - -1.29 dB (ff_hot)
   * - 6
     - 45,700 um2
     - -1.13 dB (ff_hot)

Four plates were taken. Shortening RD to 38 um for the 6 GHz balance of the
extracted core then lowered the CS gain at every frequency, and the split at
0.3 GHz is -2.26 dB at ff_hot on the extracted core (``signoff run
signoff/binbal.toml``, bench ``ac``).

Fault builds side by side
-------------------------

The first clean CI run of ``signoff run signoff/binbal.toml`` failed its faults
check: the build of rf_length stopped in the kit's PCell library with a missing
``bondpad_code.py``, so the fault counted as no catch. The library writes each
preprocessed PCell module into the temporary folder, loads it and deletes it, and
signoff builds the two layout faults at the same time, so one KLayout run deleted
the files that the other was loading. ``make layout`` now gives every KLayout run
a temporary folder of its own under ``build/``. Three pairs of ``make layout``
run side by side then all passed.

Stock power grid on the controller
----------------------------------

The first flow run of binbal_ctrl (``make ctrl-flow``) stopped in the power grid
step with PDN-0185. At 20% utilisation the core was about 53 um wide, and the
stock grid of ihp-sg13g2 needs room for TopMetal2 straps 13.6 um inside the core
at a 75.6 um pitch. The die is now fixed at 100 um by 100 um with a core of about
64 um by 60 um, and the flow runs through.

$isunknown in Icarus 13
-----------------------

The first reset test counted every sample as unknown, with pd at 1 and ready at
0. Icarus 13 returns 1 from ``$isunknown({pd, ready})`` for those values, though
it returns 0 for each bit alone and for the bits in the other order. The reset
test now compares each output with 1'b0 and 1'b1, and gives 0 on the clean
controller and a count on one whose ready register has no reset value.

Synthesis target of the controller
----------------------------------

The first synthesis of binbal_ctrl logged "Setting clock period to 0", so ABC
mapped the logic with no delay target. The ihp-sg13g2 platform takes the target
from a line ``set clk_period`` in the SDC, and ours named the variable ``period``.
The SDC now uses ``clk_period``, and synthesis runs with 10000 ps. The controller
came out the same (50 cells, same slacks), because its paths are short.

Unsynchronised listen
---------------------

listen reached the D inputs of pd, the counter and ready with no synchroniser.
Timed at the slow corner with the derate on the routed block of the earlier RTL
(bench ``ctrl_flow``), it reached pd 0.13 ns and ready 0.96 ns after its port,
so a fall of listen inside that window left ready high with pd high for one
cycle, and a metastable pd went straight to the analog PD pin. listen and low_gain now pass
through two flops each, and only the second fans out, which delays pd and
lowgain by two edges.

ready ahead of PD
-----------------

With wake_cycles = 0, ready rose on the edge on which pd fell. In the same
timing run ready reached its port 0.67 ns after the clock and pd 0.74 ns after
it, so ready led the release. wake_cycles = 0 now counts as 1, and the testbench
samples the outputs at both clock edges and fails when ready rises before pd has
fallen. A copy with the old rule gave 46 such failures.

Vector synchronisers in Icarus
------------------------------

The first synchronisers were two-bit vectors read by bit in an always_comb
block, and Icarus 13 printed "sorry: constant selects in always_* processes are
not fully supported" for each. The flops are now named one by one
(listen_first, listen_synced and the same for low_gain), and the warning is
gone.

PD edges in the listen bench
----------------------------

The first run of the reworked listen bench found PD falling five times where it
falls twice. PD was driven by a dac_bridge with out_low at the supply and
out_high at 0 V, and its edges took about 20 ps instead of 200 ps, with a dip to
15 mV for under a picosecond at each event. The bridge now drives the inverted
pd with the same levels as ready and LOWGAIN, and a controlled source in the
bench turns it back, so PD has 200 ps edges. The listen script also counts an
edge only once the level has passed from below 30% of the swing to above 70%,
or back, and stayed there for 20 ps.

Envelope periods with a wrapped ramp
------------------------------------

A synthetic test of the listen script, with a steady 20 mV tone on a settling DC
level, read 19.72 mV in one carrier period near 143 ns. The envelope fit takes
each period's time from (grid - start) % period, and rounding put that period's
first sample at the far end of its ramp, so the DC ramp leaked into the tone.
The time within a period now comes from the sample's index, and every period of
the same test reads within 0.01 mV.

Python model
------------

The sinks' transcapacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model put the 6 GHz imbalance at 0.83 dB at tt, against 0.37 dB on
transistors, with the follower's gain 4% low at 6 GHz (bench ``model``, extracted
core). The sinks' drain lifts their gate through Cdg by about 0.15, and the
model took the sink's answer as gm alone. In these 0.5 um sinks the drain charge
also follows the gate, by cdg - cgd, about 40% of Cgs, which at 6 GHz takes back
a good part of the gm term. The sink admittance now carries (gm - sCm) k, and the
model's imbalance is within 0.01 dB of the transistors' at every corner.

The bias lines at RF
~~~~~~~~~~~~~~~~~~~~

The model's gain was then 0.155 dB above the transistors' at tt, because G had
0.26 mS less conductance in the model. RB was taken in series with the VBG
line's 504 ohm at 100 kHz, but at 2.4 GHz the line is 55 - j102 ohm, so RB sees
AC ground almost directly. Each line is now its low-frequency resistance in
parallel with its own capacitance from the operating point, and the gain error
dropped to 0.036 dB.

Noise at the bottom of the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's noise figure matched the noise bench within 0.05 dB at 2.4 GHz but
read 0.5 dB low at 0.3 GHz (3.68 against 4.18 dB at tt). Flicker noise of the
devices and the noise of the bias lines, which reach MP1 and the sinks through
their feeds at low frequency, were missing. The drain noise now adds the
operating point's flicker density, and the block run measures each line's noise
voltage from 0.3 to 6 GHz. The model now reads 4.06 dB at tt.

Noise plots in ngspice
~~~~~~~~~~~~~~~~~~~~~~

``setplot noise1`` failed in the block deck, because ngspice numbered the first
noise run's spectra noise3 after three AC runs. The deck now uses ``setplot
previous`` after each noise run, whose integrated plot is made last. A noise run
at one frequency makes no integrated plot, so the whole-circuit noise deck reads
its spectra without setplot.

Parameters from the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The documents said that the model's parameters came from block runs, but the
bench took every operating point, line resistance and line noise from one deck of
the whole circuit. The line noise measured there also held the noise of the 50 ohm
source and of the feed resistors, which the feed equations count again. The bench
now cuts each block out of the simulated netlist and runs it alone (see the model's
document, section "Block runs"). At tt on the extracted core the greatest NF over
the band moved from 4.16 to 4.30 dB, against 4.31 dB from the noise bench, and the
gain at 2.4 GHz did not move.

Block decks in ngspice
~~~~~~~~~~~~~~~~~~~~~~

Three things failed in the first block decks. ``vdb()`` of an expression stops
with "bad v() syntax", so the decks take ``db()`` of it. A noise run whose input
source has no AC value aborts, which the bias bank's run met with the PD source, so
each line's noise run takes the line's own probe current as its input. ``ac lin 2``
from 2.4 to 6 GHz gave one point, so the whole-circuit deck asks for three and
takes the first and the last.

The gain step's net names
~~~~~~~~~~~~~~~~~~~~~~~~~

The model names a net by the last part of its path. The first cut of the gain
step named its own nets LGB (LOWGAIN inverted) and SB, which are also the names of
the input node and of CSB's node, so their capacitances would have landed there.
The model gives every net inside the gain step a ``step_`` prefix. The drawn step
renamed them LGN and SHB, and a net of no block still stops the bench.

With the planted fault rd_narrow the layout no longer matches its schematic, and
signoff then gives each label's bare name (SH, FL, LGON and the like) to its net
through a 1 ohm Rlabel resistor. Those bare names belong to no block, so the bench
stopped and the model's imbalance row failed for that reason instead of the slip.
The block cut now leaves the label resistors out, since nothing else uses their
names, and the fault reads 3.44 dB of model imbalance at tt.

The earlier bench knew nothing of RFL, CFL and CSH and took the switches'
capacitances as grounded where they sit. On the extracted core with the step
drawn it read the gain at 2.4 GHz 0.20 dB away from the transistors at tt. With
the step as its own branch and shunt the model reads 0.036 dB.

Wake-up budget
~~~~~~~~~~~~~~

The first budget took 3.3 time constants of every feed, with G the slowest, and
read long against the tran bench (54.4 against 46.6 ns at tt and 44.5 against
33.2 ns at ff_hot, extracted core), because G's level hardly moves the gain. Each
gate's target is now the level error that moves the gain by a quarter of 1 dB,
from block runs with the gate moved by 20 mV. With those targets alone
the budget read short (38.6 against 46.6 ns at tt and 45.8 against 64.5 ns at
ss_cold, extracted core, bench of the first block runs), now with GCN the slowest
at 25 to 32 dB/V. The lines had been taken as stiff once their own nets had
slewed, but the sink gates hold about 6 pF on VBN, which the line charges with its
100 uA alone. Each line's ramp now carries the charge of the gates it feeds, and a
gate settles from the lag that its RC leaves at the end of the ramp. A move of
20 mV either way read GP at -1.4 dB/V at tt, but the gain is not straight there,
and from above, the side GP settles from, it reads -2.3 dB/V. Each gate is now
moved towards its power-down level. The budget now reads 11% under to 18% over
the tran bench on the extracted core with the gain step (``model`` and ``tran``
benches at the four corners).

Listen bench
------------

A first cut of the listen bench's controller part, run in plain ngspice with the
clock, reset and listen sources alone, raised ready 50 ns after pd fell, where
wake_cycles = 10 asks for 100 ns. The adc bridges had in_low at 0.4 V and in_high
at 0.8 V, and a bridge gives X between the two, so every clock edge went 0, x, 1
in Icarus and counted as two posedges. The bridges now have one threshold at half
the supply, and ready rises ten periods after pd falls.

d_cosim does not fail when its compiled module is missing. ngspice warns of 7/0
inputs and then waits forever. signoff checks the file named in sim_args before
it starts ngspice, so ``make signoff`` compiles the module first (``make cosim``),
and a clone without it fails at once with "sim_args: there is no file". A module
that Icarus cannot read gives the 7/0 warning too, and signoff fails the run on
it.

d_cosim outputs start at 0, so the first run took its operating point with PD low
and powered the LNA down only 50 ns before the release. That wake-up started from
an off state that had not settled, and could read short. The wrapper now sends
pd inverted and an inverting bridge turns it back, so the operating point is taken
in power-down, as in the tran bench.

Second release
--------------

Peaking inductor without damping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut put 0.5 nH (Q = 8) straight between X and CB. mu fell below 0
from 14 to 20 GHz at every corner (-0.98 at tt, bench ``sparam``, schematic),
because the inductor resonates with the balun gates through CB and the
inverter's Cgd then shows a negative resistance at the input. About 6 ohm of
rsil in series (XRLP, between the LPB pin and CB) brings mu above 1 GHz back to
at least 1.24. With the damping in place mu dips to 1.19 at 0.7 nH and fails at
0.8 nH (0.80 at ss_bcs_cold), so we kept 0.5 nH and left the extracted
capacitance on G and LPB room before that edge.

An all-rsil RD cannot balance the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With RD at 33 or 37 ohm of rsil, the split at 0.3 GHz ran from -0.6 dB at
ff_wcs_hot to -4.8 dB at ss_bcs_cold (bench ``ac``, schematic). The
common-source gain is RD / (RS + 1/gm). RD and RS both follow the rsil sheet
and its temperature coefficient, but 1/gm of MCS (about 32 ohm) does not, while
the follower's gain stays within 0.2 dB everywhere. Tripling RS narrowed the
spread but cost 0.2 dB of NF, and a trim capacitor on BP that copied the
follower's roll-off took the 6 GHz phase error to 11 to 27 degrees. RD is now an
rsil part (about 28 ohm) that tracks RS, in series with an rppd part (about
23 ohm), which hardly moves with temperature and stands in for 1/gm, and RS is
doubled to 46 ohm. The worst split from 0.3 to 6 GHz is now 1.31 dB at the
locked corners and 1.80 dB at the crossings on the schematic.

NF at the bottom of the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Doubling RS raised NF at 0.3 GHz to 4.91 dB at ff_hot and 5.47 dB at ss_bcs_hot
(bench ``noise``, schematic). After RF, MN1 and MP1, the largest terms were RP
and the noise of the VBP line (XMPD, XMNP, XMBN and the bench mirror's output
device), which reach MP1 through the RP and CP divider. CP went from 3.5 to
4.7 pF, which gave 4.70 dB at ff_hot. A 7 pF CP gave 4.52 dB but 84 ns of
wake-up at ss_cold, and a shorter RP let in more line noise than it saved.

Reference switch too small
~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference path now opens in power-down through XMSW, an NMOS from IREF to
VBN with PDB on its gate. Its source sits on VBN (0.42 V at ss_cold), so the gate
has little overdrive there. The first cut at 10 um dropped 0.45 V and pushed the
bench's PMOS mirror out of compliance, and the reference fell to 89.9 uA (bench
``powerdown``, schematic). At 20 um the drop was 85 mV and at 40 um 27 mV, with
86 nA of leakage at ff_hot, so 40 um was taken. Once the switch opens, the VBN
clamp holds only that leakage, and XMCBN went from 16 um to 1 um.

A balun source level that follows the sheet less
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica's source level was the leg current in the rppd XRSR, so it moved
30 mV between the bcs and wcs sheets, and the sinks kept only 51 mV at
ss_bcs_hot. An NMOS in triode alone (XMSL, gate on PDB) does not follow the
sheet, but its drop doubles from -40 to 85 C (43 to 90 mV at ss), while the
sinks want the level only 1.3 times higher when hot. Every width left either the
sinks at cold below 30 mV or XMPG at ss_hot below 10 mV, and near saturation
the level was very sensitive to the width. XMSL in series with a shorter XRSR,
which keeps about two thirds of the level, moves 21 mV over the sheet and gives
62.9 mV at ss_bcs_hot (bench ``headroom``, schematic). A wider XMSR added little
negative temperature coefficient and sank the level, and a doubled PMOS leg
gained about 10 mV but doubled the LEG gate charge at wake-up, so neither was
kept. XMSL also opens the replica in power-down.

Wire loads inside the bias bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff refuses an Rparasitic inside a listed cell ("the schematic of
binbal_bias has no .subckt Rparasitic") but takes a cparasitic, so the bias bank
carries its wire capacitance only, with each route's resistance in the comment
beside it. The largest drop those resistances would give is 1.3 mV, on VBG. The
routes between the bank, the core and the inductors in ``cells/binbal.spice``
carry both.

Fill exclusion that removed the resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first redraw covered the RF region with the kit's fill-exclusion layers for
every level, Activ and GatPoly included. Magic then extracted no rsil or rppd at
all, and LVS failed on every resistor. Only the metal fill-exclusion layers are
drawn now, which keeps chip fill off the RF nets without touching the device
recognition. The kit also caps one exclusion area at 400 um (GFil.i), so the
exclusion covers the region from CB to the bypass bank.

Via arrays and crowded stacks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Arrays larger than 3 x 3 cuts need 0.29 um between cuts (V1.b1 to V4.b1), and
the first per-finger stacks, drawn at the small-array space, failed DRC. Stacks
that overlapped also put cuts of two arrays too close together (V3.a, V3.b). Every
cut now sits on one common grid at the large-array space, with a 0.06 um inset at
the corners.

Shorts in shared track bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three shorts of the first redraw came from bands that two rows shared. Metal2
stubs from the balun row and the first sink row met at the same x (M2.b and an
LVS short), so the first sink row now has its own band. The Metal4 risers of the
two sink rows landed at the same x and shorted GSN to GCN, so they are offset by
2 um either way. Narrowing the gap above the CO plates to 0.5 um let the G tab on
Metal5 touch the bottom plate of CON, and the gap is back at 1.0 um. A VDD pad on
TopMetal1 in the clamp row also overlapped the VSS tower above it, and track
extensions drawn after their tracks left opens. The pad now sits below the track,
and the extensions are added before the tracks are drawn.

Balun spines over the current limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wiring bench's first run put the 2 um BN and SC spines at 0.74 of the kit's
limit for the 2.9 mA they carry. They are now 5 um and 4 um, and the tracks in
the balun bands are wider, which brought the worst item to 0.47 at ff_hot.

The wiring bench's first readings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the wiring bench summed each device's finger currents to zero.
The operating point gives the drain current without a sign, and Magic draws drain
and source either way round, so the bench now takes each finger's direction from
its node voltages. A bounding-box lookup also put every finger on the diffusion of
the substrate ring, and the bench now tests real polygon containment.

An empty band above the input bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first floorplan of the redraw left 9.35% of the core more than 2 um from any
shape, most of it a band above CIN. Flipping the clamp row, aligning CP to the top
edge, staggering RVP and RVN in a 7.5 um gap and sharing ties among the clamps
brought it to 4.31%.

Gate buses for the 1 ohm bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first redraw met the current limits but left 12.6 ohm between an MN1 piece
and the RF head on the input node, 12.3 ohm from CB to the far balun piece on G
and 8.3 ohm from CP to MP1 (bench ``wiring``, tt). The gates ran on 0.8 um Metal3
tracks, about 3.3 ohm over 30 um, the tabs from CP and CB were 1.4 um of Metal5,
and each piece added about 0.5 ohm of single contacts. The gates now sit on
buses of Metal4, Metal5 and TopMetal1 under the balun and MP1 rows and over the
MN1 row, every gate bar has two rows of contacts, and each drain lands with Via1
along the whole finger and Via2 across the whole track. The worst connection is
now 0.95 ohm (BN) at every corner, and 1.27 ohm if every cut is taken at the
kit's 20 ohm.

Resistor heads fed at one point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit draws each resistor head's contacts as one bar, and the wiring bench
feeds the bar at its centre. The first strap from RD to the rppd part RDP
therefore gave 1.6 ohm on BPD and 1.06 times the Metal1 limit. RD now sits
centred under RDP's head on a 26 um wide strap, 0.07 ohm.

Via2 on the shared X track and other DRC fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Via2 across the whole X track overlapped the cuts landing from the other row
(V2.a), and a cut at a track's far edge broke the Metal2 end rule (V2.c1). Each
row now keeps to its own half of the track, and the cuts stay 0.05 um in from
the far edge. MP1 drawn as one piece broke LU.a (P+ 20.5 um from an n-tie), so it
stays in two pieces, while MN1 is one piece between two ties.

Opens and shorts while the column grew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Raising the rows for the gate buses left CP's top plate off the input bus, and
LVS showed it floating until a TopMetal1 block joined the plate's corner to the
bus. The VDD spine was placed from RD's span, so the RS pad on TopMetal1 landed on
it (SC shorted to VDD), and the VDD drop to the clamp track then hit RP's feed
(VBP shorted to VDD). The spine now sits past the gate feeds, a TopMetal1 space
from the RS pad. The Metal5 drop from the clamp's VSS tower also ended above the
bypass bank, and now starts inside it.

Narrow turns on the balun nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where SC's Metal5 turns into its spine, the current crossed a 0.55 um edge and
reached 0.57 of the limit at ff_hot. A wide Metal5 block at the turn brought it
to 0.45. Narrowing the BN spine to 3.2 um to save capacitance took it to 0.60,
so it is back at 5 um. Spacing BN and SC further apart in the sink bands did not
lower their coupling, and BP's TopMetal1 over BN's tab only added coupling to
both outputs, so both were undone.

Empty share after the gate buses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three gate-bus zones and the taller balun tracks raised the transistor
column to 141.7 um, while the input bank, CB with CP and the bypass bank are 126
to 128 um tall. The strips above and below the outer banks (about 2,900 um2) and
the gap around RLP (about 600 um2) leave 9.91% of the core more than 2 um from any
shape (``make layout``), against the 5% aimed at. Centring the banks and
trimming the bus zones took it from 11.6% to 9.91%. Reaching 5% needs about
10 um off the column, by putting the IN and GP buses over the MN1 and MP1 active
area instead of in zones of their own (about 6 um) and moving RLP under CB. That
is left open in ``signoff/pending``.

Peaking damper on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossings run on the redrawn core gave mu of 0.74 near 13.6 GHz at
ff_wcs_cold (bench ``sparam``, extracted), where the schematic had 1.035. The
drawn G carries 93 fF of wiring and plate, which moves the LP resonance with the
balun gates, and fast transistors give the most negative resistance there. RLP
went from 6 to 12 ohm (4 um long), which cost 0.28 dB of least gain at ss_hot
(12.88 to 12.60 dB, extracted). The ``mu_min`` that the sparam bench printed
after the change (1.036 at ff_wcs_cold, 1.030 at ff_hot) is not the margin of the
LP dip. It is the value at 0.1 GHz, where the output port behind CO is nearly
lossless with the 25 ohm common mode of that bench. The dip itself, read from the
same kind of run with the common mode ended round the unit circle
(``binbal/mixedmode.py`` over 11 to 17 GHz), was 1.33 at 13.7 GHz at ff_wcs_cold
with 25 ohm and 1.15 at 13.6 GHz with a reactive common mode. The sparam bench now
prints that sweep as ``mu_cm_min`` (see "Stability with a reactive common mode"
below).

Escaped bars in the crossings record
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``make crossings`` on the redrawn core ran every case and then stopped
in ``scripts/crossings.py`` with "no row described as 'Greatest amplitude split
\\'". The description of ``imbalance_band_db`` holds ``|dB(OUTP) - dB(OUTN)|``,
which signoff's table escapes as ``\|``, and the script split the table's cells
on every bar. It now splits on unescaped bars only and unescapes the cell, with a
test, and the record was written from the same runs.

Third release
-------------

Stability with a reactive common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sparam bench ends each output port in 50 ohm, so the common mode of the
balun sees 25 ohm and damps the LP resonance for free. A mixer quad does not
promise that. ``binbal/mixedmode.py`` turns the bench's three-port S into the
input, differential and common-mode ports, ends the common mode in 16
reflections round the unit circle (open and short among them) and prints the
least mu of what is left, with its frequency and phase, as ``mu_cm_min``. On the
core before the pins moved (bench ``sparam`` at tt and ss_cold, extracted) the
least value still sat at 0.1 GHz (1.033 and 1.036), but over 11 to 17 GHz the LP
dip was 1.29 and 1.23 with a reactive common mode against 1.38 and 1.35 with
25 ohm. With RLP drawn at a third of its length the locked ``mu_min`` still read
1.0006 at tt and 1.030 at ff_hot, while ``mu_cm_min`` fell to 0.727 and 0.919,
so the planted fault rlp_short is aimed at ``mu_cm_min``.

The route inductances that the moved pins brought into ``cells/binbal.spice``
(55 pH on LFB and 60 pH on LPB, so about 0.1 nH more in the LP branch) moved the
dip at ss_cold from 1.23 at 14.0 GHz to 1.12 at 12.6 GHz with a reactive common
mode (``python3 -m binbal.mixedmode`` over 1 to 30 GHz on the ``sparam`` run,
extracted core of the moved floorplan). That is the margin that a longer LP
route eats first.

Gate-feed time constants in the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A tran at ss_cold showed GP still 0.13 V from its final level 60 ns after PD
fell, decaying with about 19 ns. The input node follows X through RF, so CP is
multiplied by the stage's gain, and the budget of the first cut, which took the
gate alone, read 11.9 ns. Bench ``feeds`` drives a 1 uA AC current into each of
GP, G, GSN and GCN in the whole active circuit and reads the time constant at
the -3 dB point of the gate's impedance (``binbal/feedtau.py``). The -45 degree
point reads about 12% lower, so the row keeps to the -3 dB one. On the core
before the pins moved (extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - GP (ns)
     - G (ns)
     - GSN (ns)
     - GCN (ns)
   * - tt
     - 14.87
     - 10.21
     - 11.43
     - 11.63
   * - ss_cold
     - 17.43
     - 11.88
     - 12.14
     - 12.35
   * - ss_hot
     - 17.91
     - 12.88
     - 12.44
     - 12.70
   * - ff_hot
     - 12.62
     - 8.68
     - 11.02
     - 11.20

GP at ss_hot leaves 2.1 ns to the 20 ns of the specification, so no feed was
changed. The schematic core gives 17.95 ns there, within 0.05 ns.

Wiring bench that could not fail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first wiring bench checked the current left over only on nets without a
label, and every net of the core has one, so with the resistor feed left out BP
kept -2.88 mA and the bench still printed ``em_ratio_max`` 0.41. Current may now
leave a net only at a port's pin, and any left over fails the run. Overlapping
via arrays had left exact duplicate cuts (393 on Via1 and Via2, 497 on Via3, 488
on Via4), each counted with its own limit. The bench merges the cut shapes of a
net before linking, and ``cuts()`` in the layout script no longer places a cut
where one already is. Each signal pair was solved with every other piece's
joins in place, which shorted the track under it (LFB to one MP1 piece 0.859
ohm, 0.918 with its own joins). Each pair now has its own joins only.

The bench also took the metal sheets at room temperature at every corner. The
kit's process specification gives 3400 to 3700 ppm/K for the metals and none for
the cuts, so at 85 C the metal part of a connection is about 20% higher. On the
core before the pins moved, ``signal_r_max_ohm`` was 0.953 ohm at tt and 1.081
ohm at ff_hot once the sheets followed the corner (bench ``wiring``), so the
1 ohm row had not held at the hot corners. The sheets now follow the corner's
temperature about 300 K, with tests at -40 and 85 C.

Moving the pins to their edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut of the moved floorplan was drawn without the metal fill-exclusion
layers over its new left and right parts, and the extraction read 5 to 30 times
more wiring capacitance on every net (BN 725 fF, X 255 fF). Two exclusion
areas of at most 400 um (rule GFil.i) now cover the whole core.

Flipping the input stage onto the bottom edge put the substrate ring's bottom
side on the MN1 gate stacks and its top side on MP1's, which shorted LGB and then
GP to VSS in LVS. BP's track ran on over RD and crossed the GSN and GCN spines.
The ring now clears the gate stacks, and BP reaches RDP on Metal5 only. The
supply joins between the power-down row and the rest of the core first carried
7 mA through one or two TopVia1 cuts, five times the limit, and take larger pads
now.

Signal resistance after the pins moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut of the moved floorplan passed DRC and LVS, but its worst signal
connection was 1.447 ohm (BP, from the far balun piece to the OUTP plate, bench
``wiring`` at tt), with SC at 1.376, LGB at 1.287 and LFB at 1.176 ohm, and
2.43 ohm with every cut at the kit's highest. The balun's far pieces sit about
160 um from the output plates at the right edge, and each head and landing had
been drawn for the old distances. The largest single loss was BP climbing to
its Metal5 run under the SC spine through 24 Via4 cuts (0.39 ohm at ff_hot). The
spines, RD and RDP moved 3 um right to give that landing about 60 cuts, BP runs
into the OUTP plate along its whole bottom edge, the RS and RF head pads grew,
Metal1 now runs under every Metal2 stub, joined along it by Via1, and X is
doubled on TopMetal1 along the input stage. The worst connection came to 0.830
ohm at tt and 0.930 ohm at ff_hot (BN), and 1.269 ohm with every cut at its
highest.

Three steps on the way went wrong. Widening BN beside its plate put BP and BN
6.3 fF apart, and BP's own part beside the OUTP plate was lengthened back to the
SB pad until they were 1.6 fF apart. BN's TopVia1 arrays on two grids broke
TV1.b (nine errors), so the side part keeps its cuts clear of the run's. A wide X
block under the IN and RF TopMetal1 straps took the X to LGB capacitance from
1.0 to 6.3 fF and the least gain at ss_hot from 13.27 to 13.08 dB, so X went
back to its track height there, which costs LFB 0.1 ohm.

The wiring bench cuts each rectangle into tiles of about 2 um, and where a
2.2 um supply strap met a tower's second tile on a 0.2 um sliver it read the
sliver as a neck at 0.49 to 0.52 of the limit, while the strap itself carries
about 5% of its limit. The input stage's supply straps are drawn 1.9 um wide to
keep clear of that reading. The worst ``em_ratio_max`` at ff_hot (0.498) is
another such sliver, where the SC spine meets its track. The bench errs on the
safe side there, so we left its tiling as it is.

Peaking damper after the pins moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the route inductances of the moved floorplan in the LP branch, ``mu_cm_min``
at ff_wcs_cold came to 0.973 at 12.3 GHz with a reactive common mode (bench
``sparam``, crossings configuration, extracted), where the 25 ohm common mode of
``mu_min`` still read 1.036. A longer RLP damps the resonance:

.. list-table::
   :header-rows: 1

   * - RLP
     - LP dip at ff_wcs_cold, reactive common mode
     - Least gain at ss_hot
   * - 4 um, about 12 ohm
     - 0.973 at 12.3 GHz
     - 13.35 dB
   * - 5 um
     - 1.18 at 12.4 GHz
     - 13.21 dB
   * - 6 um, about 16 ohm
     - above 1.29 (the least value from 5 to 20 GHz is at 20 GHz)
     - 13.06 dB

These were single runs of ``sparam`` and ``ac`` on copies of the core with RLP
changed before the wiring changes of the note above. RLP is now 6 um, which
meets the 1.2 of the plan's stability target for 0.3 dB of least gain. With RLP
at a third of that (the planted fault rlp_short) ``mu_cm_min`` is 0.67 at tt,
-0.07 at ss_cold and 0.92 at ff_hot.

Planted faults on the moved floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first release run of the moved floorplan failed three of its planted faults
for the wrong reason. RF at a tenth of its length brought RF's far-head pad down
onto the X drop, so the fault's core could not be extracted (LGB shorted to LFB),
and RF at a third or a fifth did the same. RD with w and l exchanged is 32 um
wide, wider than its place in the channel, and its head pad shorted GSN and GCN
to VDD; ``imbalance_6g_db`` failed, but through the shorted sink gates, and the
model could not find RCN. The single-via fault's source bar crossed the Metal1
that now doubles MN1's drain stubs and shorted X to VSS. A fault must break its
row through the slip it names, so the slips were changed to ones that draw
cleanly: RF at five times its width (rf_width, S11 -3.09 dB at tt), the rsil part
of RD at half its width (rd_narrow, imbalance 3.53 dB and the model's 3.44 dB at
tt), and MN1's drain stubs on Metal2 alone under the single-via source bar
(em_ratio_max 9.04 at tt). Each patched core matches LVS but for the resistor it
resizes (single runs of ``signoff run signoff/binbal_core.toml --only lvs`` on a
copy).

A corner that the bench reads as a neck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` on the moved floorplan gave ``em_ratio_max`` 0.510 at
ff_wcs_hot, on a 0.53 um link where the SC track's Metal5 meets its spine. The
bench splits the track into tiles of about 3.5 um, and one tile edge met the
spine 0.53 um from its side, so the spine's corner current crossed a link that
narrow. The corner now stands 0.8 um proud of the track on both sides, and the
worst item at ff_wcs_hot moved to a VSS strap at 0.495 (bench ``wiring``,
crossings configuration).

Second gain setting
-------------------

Subcircuit parameters in metres
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sweeps of ``gain_step`` wrote sizes as ``w={lg_wp}u``. ngspice reads
the braces as the whole value and drops the ``u``, so the switches were drawn
hundreds of metres wide and the gain in high-gain mode read -64 dB at tt. A size
taken from a parameter is now written as ``{lg_wp*1e-6}``.

Alter from a parameter
~~~~~~~~~~~~~~~~~~~~~~

The ac_low bench first raised LOWGAIN with ``alter vlg dc = $&vdd``. ``vdd`` is a
``.param``, not a vector, so the alter failed, both sweeps ran in high gain and
the step read 0 dB. The bench now takes the supply from an operating point
(``op``, then ``let supply = v(vdd)``) and alters the source to ``op1.supply``.

Step lost at 6 GHz
~~~~~~~~~~~~~~~~~~

With a resistive branch and shunt alone the step at tt was 14 dB at 2.4 GHz but
8.4 dB at 6 GHz (bench ``ac_low``, schematic). The high-gain response falls at
the top of the band, while in low gain X is held low and the balun's peaking
lifts the response. A MIM across XRFL (XCFL) carries more feedback at the top of
the band, so the step holds there, at the cost of NF in mid-band.

Quarter rule for the gate
~~~~~~~~~~~~~~~~~~~~~~~~~

At 0.67 V on both ends a PMOS with its gate at VSS is about 19 kohm um at
ss_cold, and an NMOS with its gate at VDD about 127 kohm um, while an off gate
puts about 0.55 fF per um on each end. A gate sized to a quarter of a 250 ohm
branch at ss_cold would be 300 um wide, about 170 fF on each end, and the
high-gain gain at ss_hot fell by about 0.6 dB per 100 fF at X (schematic sweeps
of ``ac`` with probe capacitors). The branch is therefore mostly gate: XRFL is
about 43 ohm and the 148 um PMOS is about 130 ohm at ss_cold and 17 ohm at
ff_hot, and the low-gain rows were checked at every corner instead.

Step against NF in low gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In low gain the balun's noise is referred to the input through the lower gain of
the input stage, so NF rises with the step. The step is least at the band edges
and largest in mid-band, where NF is worst. No size that was tried bought more
than about 1 dB of least step for 1 dB of NF, and on the extracted core no point
met both ``gain_step_min_db`` and ``low_nf_max_db`` at ss_hot. The step was kept,
and low-gain NF stands in ``signoff/pending`` with its attempts.

Internal names that meet a port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer's first stage output was first called LGB, which is also the core's
input-node port, and LVS read the port as open with two labels. The shunt
switch's node was called SB, which is already the balun's degeneration node, and
two labels of one name broke the pin test. They are now LGN and SHB.

Shunt plate on the G line
~~~~~~~~~~~~~~~~~~~~~~~~~

The lower shunt plate's bottom plate was drawn up to y = 70.2 um, where the G
line's Metal5 starts, and LVS found SHB and G as one net. The plate is now 68 um
tall, and the script asserts the gap.

Output plates on the VDD spine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The column moved the balun channel right, and the position of the output plates
switched to the term that follows the VDD spine, which left no room for BN's side
strip. DRC found TopMetal1 notches there and LVS shorted VCM to VDD. The plates'
position now keeps its old term, widened by the column.

Buffer halves on one stripe
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each buffer inverter was first drawn with its NMOS right under its PMOS, so that
their stubs met on one net. The two stubs' Via1 arrays are centred on their own
spans and came 0.11 um apart (V1.b). The NMOS halves now sit under the gap that
follows the gate, away from every PMOS stub.

Latch-up in the wide gate
~~~~~~~~~~~~~~~~~~~~~~~~~

The 148 um PMOS in one piece put part of its P+ more than 20 um from an n-tie
(LU.a). It is drawn in two pieces of 37 fingers with a tie between them.

Headroom of the switches
~~~~~~~~~~~~~~~~~~~~~~~~

The headroom bench read -604 mV at tt on the extracted core, from the buffer and
the switches of the second setting, which sit in triode or off by design. Their
gate nets (LOWGAIN, LGN, LGON, LGOFF) are now left out like the power-down nets.

Series resistance of the new connections
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn column gave ``signal_r_max_ohm`` 16.85 at tt (bench ``wiring``).
XRFL was 1 um wide, and its heads sat on pads no wider than themselves, so each
head fed through a few cuts on every level. XRFL is now 2 x 12 um, with the same
resistance, and each head has a pad 3 to 4.5 um wider on each side. The next
worst items were the far stripes of the gate and of the shunt switch, 40 um from
where FL and SHB leave their tracks, and the upper plates, which reached the
switch through a narrow bridge. FL and X now run on Metal5 as well along the
gate, FL rises straight into XRFL's pad, X runs on TopMetal1 from the drop, MSH
is drawn in 1 um fingers right beside the lower plate, and the lower plate meets
the upper ones over its whole width. The worst item at 85 C is now 0.916 ohm on
SHB (from the GDS, with the bench's own reader).

The pairing of every terminal of X with every other also put the gate's far
piece 1.26 ohm from MP1, through the whole X track of the input stage. The
branch and the shunt tap X at its drop, so the bench now pairs each of them with
X's pin as connections of their own (``LFB/branch`` and ``LFB/shunt``), and
X's own connection keeps the input stage's pieces and the pin.

Leakage left over
~~~~~~~~~~~~~~~~~

At ff_hot the wiring bench stopped on LGN with "-0.000 mA left over". LGN is the
output of the LOWGAIN buffer's first inverter, held at VDD, and it carries
leakage alone, part of which leaves through the gates of the next inverter, which
the operating point does not report. Nets whose largest current is under 1 uA
are no longer balanced.

Two-tone run in low gain
~~~~~~~~~~~~~~~~~~~~~~~~

iip3_low at -20 dBm with the tones 20 MHz apart took about 10 minutes at tt on
the extracted core, which now carries every finger of the new switches as its own
transistor. The tones are now 40 MHz apart (2.40 and 2.44 GHz), so the window is
50 ns and the run about half as long.

Switch loads over the budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan budgeted the switches at 40 fF on the input node and 60 fF at X. The
drawn setting adds about 89 fF and 225 fF (``benches/switch_loads.sp``, final
core against the core before it, extracted at the four corners), because the
148 um gate alone puts about 80 fF on each end and X also sees the shunt switch
and the bottom plates of 14 pF of MIM through the plates. The high-gain rows
still hold (least gain 11.06 dB at ss_hot, S11 -10.30 dB at ss_cold), so the
budget was not bought back at the cost of the step.

Planted fault on the branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

XRFL at a tenth of its length moved low-gain S11 at ff_hot only from -9.19 to
-7.23 dB on a patched copy (``signoff sim`` of ``sparam_low``), because the gate
is most of the branch. A shorter XRFL even improved S11 in the schematic sweeps,
and a longer one does not fit the column, so the fault stands in
``signoff/pending`` rather than a weaker design.

A fault that the new core no longer trips
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The release run with the setting drawn read the same ``mu_cm_min`` with RLP at a
third of its length as without it (1.030 to 1.040 at the four corners), so the
planted fault rlp_short was not caught. Above 1 GHz the least mu with the common
mode round the unit circle now sits at 30 GHz (1.147 to 1.167), not at the LP
resonance that RLP damps. The core changed in two ways that reach that resonance,
about 225 fF more on X and an LPB route of 106 um, and no run has separated them.
The fault stays in as a listed miss in ``signoff/pending``.

CI time with the switches extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clean-clone ``.ci/run`` with the setting drawn took 33.6 minutes
(``signoff run`` 25.3 minutes for ``signoff/binbal.toml`` and 7.7 minutes for
``signoff/binbal_core.toml``), against 24.5 minutes before, because Magic
extracts every finger of the gate and the shunt switch as its own transistor and
every transient of the whole circuit got slower. The tran bench now ends at
250 ns instead of 400 ns and startup at 280 ns. At the four corners, wake-up and
the tone's gain read the same as at 400 ns (within 0.002 dB) and power within
0.003 mW at tt (``signoff sim signoff/binbal.toml tran startup`` at each corner).
The clean-clone ``.ci/run`` of commit 150b99a then took 24.6 minutes
(``signoff run`` 19.4 and 4.8 minutes).

Wide-line spacing on the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two spacings of the core broke the kit's rules for wide lines although the DRC of
``signoff/binbal_core.toml`` passed. The IN bus (3.8 um of Metal1) ran 0.20 um
above the bottom side of the input stage's substrate ring for 43 um, where M1.e
asks for 0.22 um. BP's Metal5 under the OUTP plate ran 0.40 um above the Metal5
of the OUTN plate for 41 um, where M5.f asks for 0.6 um because both are wider
than 10 um. The kit's deck, run with its own ``run_drc.py`` in deep and in flat
mode, reports neither. The same separation checks with shielding off (KLayout's
``transparent``) report both. The ring's bottom side is now 0.58 um wide and BP's
Metal5 starts 0.2 um higher. Every via cut stays where it was.
