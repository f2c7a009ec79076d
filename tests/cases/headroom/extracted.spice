* binbal_core, extracted by Magic
.subckt binbal_core RFIN LGA LGB LFA LFB OUTP OUTN PD PDB VBN VBP VBG VDD VSS
X0 OUTN gsn VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X1 VSS gsn OUTN VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=0.5u
X2 LFB gp VDD VDD sg13_lv_pmos w=2u l=0.13u
X3 gsn xswitch_pdbuf VSS VSS sg13_lv_nmos w=1u l=0.13u
X4 VBP gp VSS rppd l=5.6u w=1u b=0
C0 OUTN VSS 1f
.ends binbal_core
.subckt binbal_bias IREF PDB VBP VBG VDD VSS
XMPG VBG LEG VDD VDD sg13_lv_pmos w=1000u l=0.5u ng=500
XMCLG LEG PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends binbal_bias
