* binbal: core, bias bank and the off-core inductors
.include inductor_q8.spice
.include binbal_core.spice
.include binbal_bias.spice

.subckt binbal RFIN OUTP OUTN VCM PD LOWGAIN IREF VDD VSS
xcore RFIN LGA_CORE LGB_CORE LFA_CORE LFB_CORE LPB_CORE OUTP_CORE OUTN_CORE VCM_CORE PD_CORE PDB_CORE
+ LOWGAIN_CORE VBN_CORE VBP_CORE VBG_CORE VDD VSS binbal_core
xbias IREF_BANK VBN PDB VBP VBG VDD VSS binbal_bias

* gate, feedback and peaking inductors, off core
xlg LGA LGB inductor_q8 l=1.0n
xlf LFA LFB inductor_q8 l=8.4n
* series peaking between X and CB, so the balun gates leave X at 6 GHz
xlp LFB LPB inductor_q8 l=0.5n

* wire loads outside the core
* Positions are in the core's own GDS coordinates (um), in which the core spans x -0.6 to 637.7
* and y 0 to 138.8.
* The inductors lie in a row with their top edges 20 um under the core's bottom edge, each with
* both terminals on its top edge: LG (1.0 nH, 90 um square, three turns) over x 10 to 100,
* terminals A at (85, -20) and B at (95, -20); LF (8.4 nH, 110 um, ten turns of 2.5 um) over
* x 110 to 220, A at (190, -20) and B at (218, -20); LP (0.5 nH, 70 um, two turns) over x 230
* to 300, A at (232, -20) and B at (244, -20). The bias bank sits 20 um above the core's top
* edge from x 129 to 250, its ports on its bottom edge right over the bias pins, and the mixer
* sits 20 um past the right edge, level with OUTP, OUTN and VCM. RFIN is the CIN plate at the
* macro's left edge and has no route.
* Each route is a kit cparasitic to VSS at the core end, an Rparasitic and a series L, and its
* length is the Manhattan distance from the drawn pin to the far end named with it. C per um
* is the area plus both edges' fringe to substrate in the kit's Magic extraction rules, nominal
* style (TopMetal1 3 um 91.7, Metal5 2 um 69.3, Metal4 1 um 67.1 aF/um), and the sheets are
* those of the same rules and the process specification (TopMetal1 18, Metal5 and Metal4 88
* mohm/sq). L is 1 pH/um: a straight 3 um strip of 50 um has 0.67 nH/mm by Rosa's formula for
* a rectangular bar, rounded up for the return path. The node between the Rparasitic and the L
* is W_ and the net's name. The supplies get no route, because the macro's rails are the chip's.

* RF routes, TopMetal1 3 um
* route LGA 55 um to (85, -20), LG terminal A
xclga LGA_CORE VSS cparasitic c=5.04f
xrlga LGA_CORE W_LGA Rparasitic r=0.33
llga W_LGA LGA 55p
* route LGB 55 um to (95, -20), LG terminal B
xclgb LGB_CORE VSS cparasitic c=5.04f
xrlgb LGB_CORE W_LGB Rparasitic r=0.33
llgb W_LGB LGB 55p
* route LFA 25 um to (190, -20), LF terminal A
xclfa LFA_CORE VSS cparasitic c=2.29f
xrlfa LFA_CORE W_LFA Rparasitic r=0.15
llfa W_LFA LFA 25p
* LFB reaches LF's B and LP's A through a point between them, 7 um from each.
* route LFB 55 um to (225, -20), between LF terminal B and LP terminal A
xclfb LFB_CORE VSS cparasitic c=5.04f
xrlfb LFB_CORE W_LFB Rparasitic r=0.33
llfb W_LFB LFB 55p
* route LPB 106 um to (244, -20), LP terminal B
xclpb LPB_CORE VSS cparasitic c=9.72f
xrlpb LPB_CORE W_LPB Rparasitic r=0.64
llpb W_LPB LPB 106p

* outputs to the mixer, Metal5 2 um, equal on both sides
* route OUTP 20 um to (657.67, 88.6), the mixer
xcoutp OUTP_CORE VSS cparasitic c=1.39f
xroutp OUTP_CORE W_OUTP Rparasitic r=0.88
loutp W_OUTP OUTP 20p
* route OUTN 20 um to (657.67, 26.4), the mixer
xcoutn OUTN_CORE VSS cparasitic c=1.39f
xroutn OUTN_CORE W_OUTN Rparasitic r=0.88
loutn W_OUTN OUTN 20p

* common mode, power-down and bias lines, Metal4 1 um
* route VCM 20 um to (657.67, 2.0), the mixer
xcvcm VCM_CORE VSS cparasitic c=1.34f
xrvcm VCM_CORE W_VCM Rparasitic r=1.76
lvcm W_VCM VCM 20p
* PD comes down the left side of the bank from the macro's top edge.
* route PD 70 um to (128.15, 208.8), the macro's PD pin
xcpd PD_CORE VSS cparasitic c=4.70f
xrpd PD_CORE W_PD Rparasitic r=6.16
lpd W_PD PD 70p
* LOWGAIN comes down beside PD, left of the bank.
* route LOWGAIN 70 um to (127.05, 208.8), the macro's LOWGAIN pin
xclowgain LOWGAIN_CORE VSS cparasitic c=4.70f
xrlowgain LOWGAIN_CORE W_LOWGAIN Rparasitic r=6.16
llowgain W_LOWGAIN LOWGAIN 70p
* IREF runs from the macro's top edge down to the bank's own port, so it has no core pin.
* route IREF 20 um to (140.0, 208.8), the macro's IREF pin
xciref IREF_BANK VSS cparasitic c=1.34f
xriref IREF_BANK W_IREF Rparasitic r=1.76
liref W_IREF IREF 20p
* route PDB 20 um to (129.75, 158.8), the bank's PDB port
xcpdb PDB_CORE VSS cparasitic c=1.34f
xrpdb PDB_CORE W_PDB Rparasitic r=1.76
lpdb W_PDB PDB 20p
* route VBN 20 um to (131.35, 158.8), the bank's VBN port
xcvbn VBN_CORE VSS cparasitic c=1.34f
xrvbn VBN_CORE W_VBN Rparasitic r=1.76
lvbn W_VBN VBN 20p
* route VBP 20 um to (132.95, 158.8), the bank's VBP port
xcvbp VBP_CORE VSS cparasitic c=1.34f
xrvbp VBP_CORE W_VBP Rparasitic r=1.76
lvbp W_VBP VBP 20p
* route VBG 20 um to (134.55, 158.8), the bank's VBG port
xcvbg VBG_CORE VSS cparasitic c=1.34f
xrvbg VBG_CORE W_VBG Rparasitic r=1.76
lvbg W_VBG VBG 20p
.ends binbal
