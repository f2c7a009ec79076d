* binbal second gain setting: switched feedback branch and shunt at X

.subckt gain_step LOWGAIN IN X VDD VSS

* LOWGAIN buffer
* minimum inverter, the 500 ohm drive sees only its gate
XMLP1 LGN LOWGAIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMLN1 LGN LOWGAIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* drives about 60 um of NMOS switch gate
XMLP2 LGON LGN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMLN2 LGON LGN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* drives the 120 um PMOS gate
XMLP3 LGOFF LGON VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMLN3 LGOFF LGON VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* feedback branch
* About 43 ohm. The gate is most of the branch (19 ohm at ff_hot, 100 ohm at ss_hot, 160 ohm
* at ss_cold), because a longer XRFL raised low-gain S11 and lost the step at 0.3 GHz.
XRFL IN FL VSS rsil w=1u l=6u
* 0.49 pF carries the feedback past XRFL at the top of the band, where the high-gain response
* falls, so the step holds at 6 GHz
XCFL IN FL cap_cmim w=23u l=23u
* Both ends sit near 0.67 V, where the NMOS barely conducts below ff, so the PMOS leads.
* Off, each um puts about 0.55 fF on each end, and high gain at ss_hot sets the width.
XMTP FL LGOFF X VDD sg13_lv_pmos w=148u l=0.13u ng=74
XMTN FL LGON X VSS sg13_lv_nmos w=8u l=0.13u ng=4

* shunt at X
* 3.5 ohm in series with the switch
XRSH X SH VSS rsil w=8u l=4u
* 12 pF in three plates, each as large as its space in the core, bottom plates on the switch
* side. The least step is at 0.3 GHz at tt, ss_cold and ff_hot, and 17 pF gained only 0.7 to
* 1 dB there.
XCSH1 SH SHB cap_cmim w=111u l=29.7u
XCSH2 SH SHB cap_cmim w=54u l=68u
XCSH3 SH SHB cap_cmim w=111u l=15.6u
* About 13 ohm at tt. A wider switch deepens the step at 6 GHz but raises low-gain NF
* in mid-band, where the step is largest.
XMSH SHB LGON VSS VSS sg13_lv_nmos w=50u l=0.13u ng=25

.ends gain_step
