* binbal bias bank

.subckt binbal_bias IREF VBP VBG VDD VSS

* reference diode, IREF is the VBN line
* The balun sinks run at vds near 0.22 V. RDROP drops 100 uA x 0.8 kohm between gate and drain
* so the diode sees nearly the same vds, otherwise the sinks mirror 12% short.
XMBN DROP IREF VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
XRDROP IREF DROP VSS rppd w=1u l=2.8u

* VBP line, 700 uA
* Seven units, because the line has to slew the MP1 gate and its coupling cap in 10 ns on release.
* It sits at a higher vds than XMBN, so it pulls about 760 uA and MP1 gets 6.8 mA.
XMNP VBP IREF VSS VSS sg13_lv_nmos w=140u l=0.5u ng=70
* one tenth of MP1
XMPD VBP VBP VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8

* VBG leg gate, 100 uA
* The leg has its own wide diode instead of hanging on VBP. At the VBP overdrive its vdss is near
* 0.2 V, and ss_cold leaves it only about 0.17 V.
* one unit
XMNL LEG IREF VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
* 1 uA/um keeps vdss near its 0.11 V floor, and l=0.25u holds the current at low vds
XMPL LEG LEG VDD VDD sg13_lv_pmos w=100u l=0.25u ng=50

* MSF replica, 100 uA
* copy of XMPL
XMPG VBG LEG VDD VDD sg13_lv_pmos w=100u l=0.25u ng=50
* MSF divided by 30
XMSR VBG VBG SOURCE VSS sg13_lv_nmos w=6u l=0.13u ng=3
* 1.95 kohm puts SOURCE near the 0.2 V of the balun sources
XRSR SOURCE VSS VSS rppd w=1u l=7.3u

.ends binbal_bias
