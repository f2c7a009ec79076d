* balun: source follower and common-source pair on one AC-coupled gate
.subckt balun XB BP BN G GSN GCN VBG VBN VDD VSS

* input coupling
* About 16 ohm in series with the peaking inductor. Undamped, 0.5 nH against the balun gates
* gave mu below 0 from 14 to 20 GHz at every corner. With the routes of the moved pins in the
* LP branch, 12 ohm left mu at 0.97 near 12.3 GHz at ff_wcs_cold with a reactive output common
* mode. This length lifts the least mu from 5 to 20 GHz there to 1.28, for 0.3 dB of least
* gain at ss_hot.
XRLP XB CBT VSS rsil w=4u l=6u
* The bottom plate (MINUS) goes on G, where its parasitic only trims the CB divider, instead of loading X.
XCB CBT G cap_cmim w=70u l=70u
* 0.9 kohm, so RB plus the 0.6 kohm of the VBG line against 7.6 pF on G stays near 12 ns at ss_cold
XRB VBG G VSS rppd w=1u l=3.4u

* follower half
* 3 mA at 17 uA/um, ng a multiple of 15 for the VBG replica
* At 4 mA and 240 um the two balun gates put 0.47 pF on X, the largest load there.
XMSF VDD G BN VSS sg13_lv_nmos w=180u l=0.13u ng=90
* 30 VBN units at 3.3 uA/um, in 10 um fingers because Magic extracts every finger as a
* transistor. At 600 um the vdss of 0.18 V at ss_hot left no room between the sinks and
* the VBG leg once rppd sits at bcs. A shorter sink lowers vdss too, but its output
* conductance on BN costs follower gain and moves the 6 GHz balance by 1 dB over the corners.
XMSN BN GSN VSS VSS sg13_lv_nmos w=900u l=0.5u ng=90
* 2.6 kohm against 3.4 pF of sink gate
XRSN VBN GSN VSS rppd w=1u l=10u

* common-source half
* equal to MSF, so the halves track
XMCS BP G SC VSS sg13_lv_nmos w=180u l=0.13u ng=90
* RD in two parts, so the CS gain RD/(RS + 1/gm) tracks the follower. The rsil part (about
* 28 ohm) follows RS over the sheet corners and temperature, and the rppd part (about 23 ohm),
* which barely moves with temperature, stands for 1/gm. With an all-rsil RD the split at 0.3 GHz
* ran from -0.6 dB at ff_wcs_hot to -4.8 dB at ss_bcs_cold.
XRD VDD BPD VSS rsil w=8u l=31u
XRDP BPD BP VSS rppd w=26u l=2u
* same sink and feed as the follower half
XMCN SC GCN VSS VSS sg13_lv_nmos w=900u l=0.5u ng=90
XRCN VBN GCN VSS rppd w=1u l=10u

* degeneration
* 46 ohm, gm*RS about 1.4, so 1/gm is a smaller part of the CS gain
XRS SC SB VSS rsil w=4u l=25u
* 23 pF in four plates, because one MIM device may hold at most 5625 um2 (MIM.g). The plate
* sets the CS gain at the low band edge, where ss_bcs_cold and ss_bcs_hot are now the worst
* corners. A fifth plate took only 0.1 to 0.2 dB off the split at 0.3 GHz.
XCSB1 SB VSS cap_cmim w=62u l=62u
XCSB2 SB VSS cap_cmim w=62u l=62u
XCSB3 SB VSS cap_cmim w=62u l=62u
XCSB4 SB VSS cap_cmim w=62u l=62u
.ends balun
