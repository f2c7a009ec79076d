* binbal second gain setting: switched feedback branch and shunt at X

.subckt gain_step LOWGAIN IN X VDD VSS

* LOWGAIN buffer
* minimum inverter, the 500 ohm drive sees only its gate
XMLP1 LGB LOWGAIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMLN1 LGB LOWGAIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* drives about 100 um of NMOS switch gate
XMLP2 LGON LGB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMLN2 LGON LGB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* drives the 80 um PMOS gate
XMLP3 LGOFF LGON VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMLN3 LGOFF LGON VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* feedback branch
* about 92 ohm, the gate adds 28 ohm at ff_hot and 150 ohm at ss_hot
XRFL IN FL VSS rsil w=1u l=13u
* 0.49 pF bypasses XRFL above about 3 GHz, so the feedback grows where the high-gain response
* falls and the step holds at 6 GHz
XCFL IN FL cap_cmim w=18u l=18u
* Both ends sit near 0.67 V, where the NMOS barely conducts below ff, so the PMOS leads.
* Each um puts about 0.55 fF on each end when off, and high gain at ss_hot sets the width.
XMTP FL LGOFF X VDD sg13_lv_pmos w=80u l=0.13u ng=40
XMTN FL LGON X VSS sg13_lv_nmos w=8u l=0.13u ng=4

* shunt at X
* 3.5 ohm in series with the switch
XRSH X SH VSS rsil w=8u l=4u
* 34 pF in four plates of the largest MIM device, bottom plates on the switch side
XCSH1 SH SB cap_cmim w=75u l=75u
XCSH2 SH SB cap_cmim w=75u l=75u
XCSH3 SH SB cap_cmim w=75u l=75u
XCSH4 SH SB cap_cmim w=75u l=75u
* 10 ohm at ss_hot, a wider switch lowers the gain in both settings and raises NF in low gain
XMSH SB LGON VSS VSS sg13_lv_nmos w=90u l=0.13u ng=45

.ends gain_step
