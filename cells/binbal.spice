* binbal: core, bias bank and the off-core inductors
.include inductor_q8.spice
.include binbal_core.spice
.include binbal_bias.spice

.subckt binbal RFIN OUTP OUTN VCM PD IREF VDD VSS
xcore RFIN LGA_CORE LGB_CORE LFA_CORE LFB_CORE LPB_CORE OUTP_CORE OUTN_CORE VCM_CORE PD_CORE PDB_CORE
+ VBN_CORE VBP_CORE VBG_CORE VDD VSS binbal_core
xbias IREF_BANK VBN PDB VBP VBG VDD VSS binbal_bias

* gate, feedback and peaking inductors, off core
xlg LGA LGB inductor_q8 l=1.0n
xlf LFA LFB inductor_q8 l=8.4n
* series peaking between X and CB, so the balun gates leave X at 6 GHz
xlp LFB LPB inductor_q8 l=0.5n

* wire loads outside the core
* The bias bank sits above the core's top edge at its left end, its ports facing the bias
* spines, and the three inductors sit in a row 20 um under the core's bottom edge (LG, LF,
* LP from the RF side), each pin above the terminal it joins. RFIN is the CIN plate at the
* macro's left edge and has no route. Each route is one kit cparasitic to VSS at one end
* and one Rparasitic in series. C per um is the area plus both edges' fringe to substrate
* in the kit's Magic extraction rules, nominal style (Metal4 1 um 67.1, Metal5 2 um 69.3,
* TopMetal1 3 um 91.7 aF/um), and the sheets are those of the same rules and the process
* specification (Metal4 and Metal5 88, TopMetal1 18 mohm/sq). The supplies get none, because the macro's rails are the chip's, and the
* bank draws 1.1 mA, so a 40 um strap of 5 um Metal5 (0.7 ohm) drops under 1 mV.

* RF routes, TopMetal1 3 um
* 30 um
xclga LGA_CORE VSS cparasitic c=2.75f
xrlga LGA_CORE LGA Rparasitic r=0.18
* 40 um
xclgb LGB_CORE VSS cparasitic c=3.67f
xrlgb LGB_CORE LGB Rparasitic r=0.24
* 30 um
xclfa LFA_CORE VSS cparasitic c=2.75f
xrlfa LFA_CORE LFA Rparasitic r=0.18
* 60 um, 30 um to each of LF and LP
xclfb LFB_CORE VSS cparasitic c=5.50f
xrlfb LFB_CORE LFB Rparasitic r=0.36
* 30 um
xclpb LPB_CORE VSS cparasitic c=2.75f
xrlpb LPB_CORE LPB Rparasitic r=0.18

* outputs to the macro's right edge, 20 um of Metal5 2 um each, equal on both sides
xcoutp OUTP_CORE VSS cparasitic c=1.39f
xroutp OUTP_CORE OUTP Rparasitic r=0.88
xcoutn OUTN_CORE VSS cparasitic c=1.39f
xroutn OUTN_CORE OUTN Rparasitic r=0.88

* pins and bias lines, Metal4 1 um
* VCM, 30 um to the right edge
xcvcm VCM_CORE VSS cparasitic c=2.01f
xrvcm VCM_CORE VCM Rparasitic r=2.64
* PD, 70 um from the top edge past the bank
xcpd PD_CORE VSS cparasitic c=4.70f
xrpd PD PD_CORE Rparasitic r=6.16
* IREF, 20 um from the top edge to the bank
xciref IREF_BANK VSS cparasitic c=1.34f
xriref IREF IREF_BANK Rparasitic r=1.76
* bank to core, 30 um each
xcvbn VBN_CORE VSS cparasitic c=2.01f
xrvbn VBN VBN_CORE Rparasitic r=2.64
xcpdb PDB_CORE VSS cparasitic c=2.01f
xrpdb PDB_CORE PDB Rparasitic r=2.64
xcvbp VBP_CORE VSS cparasitic c=2.01f
xrvbp VBP VBP_CORE Rparasitic r=2.64
xcvbg VBG_CORE VSS cparasitic c=2.01f
xrvbg VBG VBG_CORE Rparasitic r=2.64
.ends binbal
