.subckt stage X IN VDD VSS
XMN1 X IN VSS VSS sg13_lv_nmos w=168u l=0.13u ng=84
XRF IN X VSS rsil w=1u l=30u
.ends stage
.subckt clamps PD PDB G VDD VSS
XMBN1 PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMCG G PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends clamps
.subckt binbal_core RFIN LGA LGB LFA LFB OUTP OUTN PD PDB VBN VBP VBG VDD VSS
xinput LFB LGB VDD VSS stage
xswitch PD PDB LGB VDD VSS clamps
.ends binbal_core
.subckt binbal_bias IREF PDB VBP VBG VDD VSS
.ends binbal_bias
