* binbal power-down buffer and clamps

.subckt pd_switches PD PDB VBN VBP VBG GP G GSN GCN VDD VSS

* PD buffer
* minimum inverter, the 500 ohm drive sees only its gate
XMBP1 PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMBN1 PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* twice the first stage, drives about 4 um of clamp gate
XMBP2 PDBUF PDB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMBN2 PDBUF PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bias line clamps
* The reference switch opens first, so the VBN clamp holds only that switch's leakage, 86 nA
* at ff_hot, and leaves VBN at 35 uV there.
XMCBN VBN PDBUF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* no DC load once VBN is clamped
XMCBP VBP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* no DC load once the leg is off
XMCBG VBG PDBUF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate clamps
* holds GP, about 4 pF with CP, at VDD
XMCGP GP PDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* holds G, 7.6 pF with CB, at VSS
XMCG G PDBUF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* about 3.4 pF of sink gate each
XMCSN GSN PDBUF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMCCN GCN PDBUF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends
