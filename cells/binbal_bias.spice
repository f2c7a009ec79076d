* binbal bias bank

.subckt binbal_bias IREF VBN PDB VBP VBG VDD VSS

* reference switch
* Opens the IREF path in power-down, so a chip-level reference stops flowing. Its source sits
* on VBN, 0.42 V at ss_cold, so the gate has little overdrive there. At 10 um it dropped 0.45 V
* and pushed the bench mirror out of compliance (89.9 uA). 40 um drops 27 mV at ss_cold and
* leaks 86 nA with the full supply across it at ff_hot.
XMSW IREF PDB VBN VSS sg13_lv_nmos w=40u l=0.13u ng=20

* reference diode on the VBN line
* The balun sinks run at vds near 0.27 V. RDROP drops 100 uA x 0.3 kohm between gate and drain
* so the diode sees nearly the same vds, otherwise the sinks mirror short. With 10 um fingers VBN
* sits 30 mV lower than with 2 um ones, and 0.6 kohm left the diode 35 mV of margin at ff_hot.
* one 30 um x 0.5 um sink unit, three 10 um fingers as in the sinks
XMBN DROP VBN VSS VSS sg13_lv_nmos w=30u l=0.5u ng=3
XRDROP VBN DROP VSS rppd w=1u l=1.2u

* VBP line, 400 uA
* Four units slew the MP1 gate and its coupling cap in under 10 ns on release. Each unit leaks
* about 0.9 uA in power-down at ff_hot, so the line has no more of them than the slew needs.
XMNP VBP VBN VSS VSS sg13_lv_nmos w=120u l=0.5u ng=12
* MP1 divided by 17.8, in 1.8 um fingers, so that four units give MP1 its 7 mA
XMPD VBP VBP VDD VDD sg13_lv_pmos w=9u l=0.13u ng=5

* VBG leg gate, 100 uA
* The leg has its own wide diode instead of hanging on VBP. At the VBP overdrive its vdss is near
* 0.2 V, and ss_cold leaves it only about 0.17 V.
* one unit
XMNL LEG VBN VSS VSS sg13_lv_nmos w=30u l=0.5u ng=3
* 0.5 uA/um keeps vdss 12 mV under the 1 uA/um figure at ss_hot. At l=0.25u the pair
* leaked 10.3 uA in power-down at ff_hot.
XMPL LEG LEG VDD VDD sg13_lv_pmos w=200u l=0.5u ng=100
* Holds LEG at VDD in power-down. Left floating, LEG let XMPG mirror the leakage of XMNL five
* times, 4.5 uA at ff_hot.
XMCLG LEG PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* MSF replica, 500 uA
* The replica runs at five times the leg, so the VBG line looks like about 0.6 kohm
* instead of 2.6 kohm, and RB sets most of the G feed time constant.
* five copies of XMPL
XMPG VBG LEG VDD VDD sg13_lv_pmos w=1000u l=0.5u ng=500
* MSF divided by 6
XMSR VBG VBG SOURCE VSS sg13_lv_nmos w=30u l=0.13u ng=15
* SOURCE sits on XMSL, an NMOS in triode, in series with XRSR. With an rppd alone the level
* moved 30 mV between the bcs and wcs sheets, so the sinks at ss_bcs_hot and XMPG at ss_hot
* could not both keep 55 mV. XMSL does not follow the sheet, but its drop doubles from -40 to
* 85 C (43 to 90 mV at ss), while the sinks want the level only 1.3 times higher hot. XRSR
* therefore keeps about two thirds of the level, which leaves a 21 mV spread over the sheet.
* XMSL also opens the replica in power-down.
XMSL SOURCE PDB TAIL VSS sg13_lv_nmos w=40u l=1u ng=20
XRSR TAIL VSS VSS rppd w=5u l=4.05u


* wire loads
* The bank is about 70 x 50 um, PMOS rows above NMOS rows, with its ports on its bottom
* edge. Every route is Metal2 (87.8 aF/um at 1 um and 106.0 aF/um at 2 um, area and both
* fringes in the kit's Magic extraction rules). signoff reads no Rparasitic in a listed cell,
* so the resistance at 88 mohm/sq is given here only. It drops at most 1.3 mV (VBG).
* IREF, 10 um 1 um, 0.9 ohm
xciref IREF VSS cparasitic c=0.88f
* VBN, 60 um 1 um over the switch, RDROP and the three mirror gates, 5.3 ohm
xcvbn VBN VSS cparasitic c=5.27f
* DROP, 15 um 1 um, 1.3 ohm
xcdrop DROP VSS cparasitic c=1.32f
* VBP, 30 um 1 um, 2.6 ohm
xcvbp VBP VSS cparasitic c=2.63f
* LEG, 120 um 1 um along the gates of XMPG, 10.6 ohm
xcleg LEG VSS cparasitic c=10.53f
* VBG, 60 um 2 um along the drains of XMPG, 2.6 ohm
xcvbg VBG VSS cparasitic c=6.36f
* SOURCE, 20 um 2 um, 0.9 ohm
xcsource SOURCE VSS cparasitic c=2.12f
* PDB, 10 um 1 um, 0.9 ohm
xcpdb PDB VSS cparasitic c=0.88f

.ends binbal_bias
