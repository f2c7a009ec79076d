* balun: source follower and common-source pair on one AC-coupled gate
.subckt balun X OUTP OUTN G GSN GCN VBG VBN VDD VSS

* input coupling
* The bottom plate (MINUS) goes on G, where its parasitic only trims the CB divider, instead of loading X.
XCB X G cap_cmim w=70u l=70u
* RB times the 7.6 pF on G stays below 12 ns at ss_cold
XRB VBG G VSS rppd w=1u l=4.5u

* follower half
* 4 mA at 17 uA/um, ng a multiple of 40 for the VBG replica
XMSF VDD G OUTN VSS sg13_lv_nmos w=240u l=0.13u ng=120
* 40 VBN units at 5 uA/um, keeps vdss near 0.16 V
XMSN OUTN GSN VSS VSS sg13_lv_nmos w=800u l=0.5u ng=400
* 2.6 kohm against 3.3 pF of sink gate
XRSN VBN GSN VSS rppd w=1u l=10u

* common-source half
* equal to MSF, so the halves track
XMCS OUTP G SC VSS sg13_lv_nmos w=240u l=0.13u ng=120
* 32 ohm sets the CS gain equal to the follower gain at 6 GHz
XRD VDD OUTP VSS rsil w=8u l=35.5u
* same sink and feed as the follower half
XMCN SC GCN VSS VSS sg13_lv_nmos w=800u l=0.5u ng=400
XRCN VBN GCN VSS rppd w=1u l=10u

* degeneration
* 23 ohm, gm*RS about 1, so the CS gain follows the RD/RS ratio
XRS SC SB VSS rsil w=4u l=12u
* 44.5 pF, 12 ohm at 0.3 GHz against RS + 1/gm of 47 ohm
* Six plates, because the kit allows at most 5625 um2 of MIM in one device (MIM.g).
XCSB1 SB VSS cap_cmim w=70.3u l=70.3u
XCSB2 SB VSS cap_cmim w=70.3u l=70.3u
XCSB3 SB VSS cap_cmim w=70.3u l=70.3u
XCSB4 SB VSS cap_cmim w=70.3u l=70.3u
XCSB5 SB VSS cap_cmim w=70.3u l=70.3u
XCSB6 SB VSS cap_cmim w=70.3u l=70.3u
.ends balun
