* binbal input stage, current-reuse shunt-feedback inverter

.subckt lna_input RFIN LGA IN LFA X GP VBP VDD VSS

* input coupling
* Six equal plates give 34.7 pF nominal, so at least 30 pF remains at the bcs corner.
XCIN1 RFIN LGA cap_cmim w=62u l=62u
XCIN2 RFIN LGA cap_cmim w=62u l=62u
XCIN3 RFIN LGA cap_cmim w=62u l=62u
XCIN4 RFIN LGA cap_cmim w=62u l=62u
XCIN5 RFIN LGA cap_cmim w=62u l=62u
XCIN6 RFIN LGA cap_cmim w=62u l=62u

* NMOS transconductor
* 4.6 mA at Vgs 0.655 V, 38 mS, 2 um fingers to keep gate resistance low
XMN1 X IN VSS VSS sg13_lv_nmos w=128u l=0.13u ng=64

* PMOS current source and second transconductor
* 94 mV of |vds| - |vdss| at ss_cold, 25 mS at tt. The VBP diode is this finger at ng=6.
XMP1 X GP VDD VDD sg13_lv_pmos w=120u l=0.13u ng=60

* shunt feedback
* 242 ohm at tt, sets the 50 ohm input with the loop gain
XRF IN LFA VSS rsil w=1u l=34u

* MP1 gate coupling and feed
* 3.5 pF, 150 ohm at 0.3 GHz against RP
XCP IN GP cap_cmim w=48.5u l=48.5u
* 1.5 kohm, gate feed pole 10.8 ns at ss_cold with wcs passives
XRP VBP GP VSS rppd w=1u l=5.6u

.ends lna_input
