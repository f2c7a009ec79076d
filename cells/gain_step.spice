* binbal second gain setting: switched feedback branch and shunt at X

.subckt gain_step LOWGAIN IN X VDD VSS

* LOWGAIN buffer
* minimum inverter, the 500 ohm drive sees only its gate
XMLP1 LGN LOWGAIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMLN1 LGN LOWGAIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* drives about 60 um of NMOS switch gate
XMLP2 LGON LGN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMLN2 LGON LGN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* drives the 148 um PMOS gate
XMLP3 LGOFF LGON VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMLN3 LGOFF LGON VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* feedback branch
* About 43 ohm, 2 um wide so that each head takes a wide pad. The gate is most of the branch
* (15 ohm at ff_hot, 83 ohm at ss_hot, 130 ohm at ss_cold), because a longer XRFL raised
* low-gain S11 and lost the step at 0.3 GHz.
XRFL IN FL VSS rsil w=2u l=12u
* 0.94 pF carries the feedback past XRFL at the top of the band, where the high-gain response
* falls, so the step holds at 6 GHz. Each size up cost about as much mid-band NF as it gained.
XCFL IN FL cap_cmim w=25u l=25u
* Both ends sit near 0.67 V, where the NMOS barely conducts below ff, so the PMOS leads.
* Off, each um puts about 0.55 fF on each end, so the width is set by the step and by the
* high-gain gain at ss_hot. A quarter of the branch at ss_cold would take about 300 um.
XMTP FL LGOFF X VDD sg13_lv_pmos w=148u l=0.13u ng=74
XMTN FL LGON X VSS sg13_lv_nmos w=8u l=0.13u ng=4

* shunt at X
* 3.5 ohm in series with the switch
XRSH X SH VSS rsil w=8u l=4u
* 14 pF in four plates, each as large as its space in the core, bottom plates on the switch
* side. The plates set the step at 0.3 GHz, which was 10.3 dB at ss_cold with 12 pF.
XCSH1 SH SHB cap_cmim w=111u l=29.7u
XCSH2 SH SHB cap_cmim w=54u l=68u
XCSH3 SH SHB cap_cmim w=111u l=15.6u
XCSH4 SH SHB cap_cmim w=20.4u l=37.4u
* About 13 ohm at tt. A wider switch deepens the step at 6 GHz but raises low-gain NF
* in mid-band, where the step is largest. 1 um fingers give it many drain stubs.
XMSH SHB LGON VSS VSS sg13_lv_nmos w=50u l=0.13u ng=50

.ends gain_step
