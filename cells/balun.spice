* balun: source follower and common-source pair on one AC-coupled gate
.subckt balun XB BP BN G GSN GCN VBG VBN VDD VSS

* input coupling
* The bottom plate (MINUS) goes on G, where its parasitic only trims the CB divider, instead of loading X.
XCB XB G cap_cmim w=70u l=70u
* 0.9 kohm, so RB plus the 0.6 kohm of the VBG line against 7.6 pF on G stays near 12 ns at ss_cold
XRB VBG G VSS rppd w=1u l=3.4u

* follower half
* 3 mA at 17 uA/um, ng a multiple of 15 for the VBG replica
* At 4 mA and 240 um the two balun gates put 0.47 pF on X, the largest load there.
XMSF VDD G BN VSS sg13_lv_nmos w=180u l=0.13u ng=90
* 30 VBN units at 3.3 uA/um, in 10 um fingers because Magic extracts every finger as a
* transistor. At 600 um the vdss of 0.18 V at ss_hot left no room between the sinks and
* the VBG leg once rppd sits at bcs. A shorter sink lowers vdss too, but its output
* conductance on OUTN costs follower gain and moves the 6 GHz balance by 1 dB over the corners.
XMSN BN GSN VSS VSS sg13_lv_nmos w=900u l=0.5u ng=90
* 2.6 kohm against 3.4 pF of sink gate
XRSN VBN GSN VSS rppd w=1u l=10u

* common-source half
* equal to MSF, so the halves track
XMCS BP G SC VSS sg13_lv_nmos w=180u l=0.13u ng=90
* 33 ohm centres the 6 GHz balance of the extracted core between ss_bcs_cold and ss_hot,
* where the sink drains load OUTN and SC
XRD VDD BP VSS rsil w=8u l=38u
* same sink and feed as the follower half
XMCN SC GCN VSS VSS sg13_lv_nmos w=900u l=0.5u ng=90
XRCN VBN GCN VSS rppd w=1u l=10u

* degeneration
* 22 ohm, so the CS gain follows the RD/RS ratio
XRS SC SB VSS rsil w=4u l=12.5u
* 23 pF in four plates, because one MIM device may hold at most 5625 um2 (MIM.g). The plate
* sets the CS gain at the low band edge: four leave 2.3 dB of imbalance at 0.3 GHz at ff_hot
* on the extracted core, and each further plate takes about 0.2 dB off.
XCSB1 SB VSS cap_cmim w=62u l=62u
XCSB2 SB VSS cap_cmim w=62u l=62u
XCSB3 SB VSS cap_cmim w=62u l=62u
XCSB4 SB VSS cap_cmim w=62u l=62u
.ends balun
