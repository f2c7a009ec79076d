* balun: source follower and common-source pair on one AC-coupled gate
.subckt balun X OUTP OUTN G GSN GCN VBG VBN VDD VSS

* input coupling
* The bottom plate (MINUS) goes on G, where its parasitic only trims the CB divider, instead of loading X.
XCB X G cap_cmim w=70u l=70u
* RB times the 7.6 pF on G stays below 12 ns at ss_cold
XRB VBG G VSS rppd w=1u l=4.5u

* follower half
* 3 mA at 17 uA/um, ng a multiple of 30 for the VBG replica
* At 4 mA and 240 um the two balun gates put 0.47 pF on X, the largest load there.
XMSF VDD G OUTN VSS sg13_lv_nmos w=180u l=0.13u ng=90
* 30 VBN units at 5 uA/um, keeps vdss near 0.16 V
XMSN OUTN GSN VSS VSS sg13_lv_nmos w=600u l=0.5u ng=300
* 2.6 kohm against 2.5 pF of sink gate
XRSN VBN GSN VSS rppd w=1u l=10u

* common-source half
* equal to MSF, so the halves track
XMCS OUTP G SC VSS sg13_lv_nmos w=180u l=0.13u ng=90
* 38 ohm sets the CS gain equal to the follower gain at 6 GHz
XRD VDD OUTP VSS rsil w=8u l=43u
* same sink and feed as the follower half
XMCN SC GCN VSS VSS sg13_lv_nmos w=600u l=0.5u ng=300
XRCN VBN GCN VSS rppd w=1u l=10u

* degeneration
* 22 ohm, so the CS gain follows the RD/RS ratio
XRS SC SB VSS rsil w=4u l=12.5u
* 38 pF, 14 ohm at 0.3 GHz against RS + 1/gm of 55 ohm. A smaller plate tilts the CS gain
* down at the low band edge, to 2.9 dB of imbalance at 0.3 GHz with 15 pF.
XCSB SB VSS cap_cmim w=160u l=160u
.ends balun
