* binbal input stage, current-reuse shunt-feedback inverter

.subckt lna_input RFIN LGA IN LFA X GP VBP VDD VSS

* input coupling
* Four equal plates, 25 pF nominal and 22.6 pF at bcs. S11 at 0.3 GHz was -9.7 dB at ff_hot
* with 62 um squares, and three plates left only -8.8 dB there. The plates stand as tall as the
* core, so no empty strip is left above the bank.
XCIN1 RFIN LGA cap_cmim w=62u l=67.5u
XCIN2 RFIN LGA cap_cmim w=62u l=67.5u
XCIN3 RFIN LGA cap_cmim w=62u l=67.5u
XCIN4 RFIN LGA cap_cmim w=62u l=67.5u

* NMOS transconductor
* 6.8 mA at 40 uA/um, 2 um fingers to keep gate resistance low
XMN1 X IN VSS VSS sg13_lv_nmos w=168u l=0.13u ng=84

* PMOS current source and second transconductor
* 101 mV of |vds| - |vdss| at ss_cold, 74 mV at ss_hot. The VBP diode is MP1 divided by 17.8.
XMP1 X GP VDD VDD sg13_lv_pmos w=160u l=0.13u ng=80

* shunt feedback
* 213 ohm at tt, sets the 50 ohm input with the loop gain
XRF IN LFA VSS rsil w=1u l=30u

* MP1 gate coupling and feed
* 4.7 pF, 113 ohm at 0.3 GHz against RP. The feed noise of RP and of the VBP line reaches
* MP1 through this divider and set NF at 0.3 GHz, which fell from 4.91 to 4.70 dB at ff_hot
* when CP grew from 3.5 pF.
XCP IN GP cap_cmim w=56u l=56u
* 1.5 kohm. GP is the slowest gate feed, 17.9 ns at ss_hot and 17.4 ns at ss_cold (feeds bench,
* extracted core, VBP line included), because the input node follows X and CP is multiplied by
* the stage's gain. A shorter RP lets in more VBP line noise than CP took out.
XRP VBP GP VSS rppd w=1u l=5.6u

.ends lna_input
