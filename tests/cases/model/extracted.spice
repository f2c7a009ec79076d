* binbal_core, extracted by Magic, one finger or strip of each device
.subckt binbal_core RFIN LGA LGB LFA LFB LPB OUTP OUTN VCM PD PDB LOWGAIN VBN VBP VBG VDD VSS
X0 LFB LGB VSS VSS sg13_lv_nmos w=2u l=0.13u
X1 VSS LGB LFB VSS sg13_lv_nmos w=2u l=0.13u
X2 LFB gp VDD VDD sg13_lv_pmos w=2u l=0.13u
X3 VDD g BN VSS sg13_lv_nmos w=2u l=0.13u
X4 BP g xbalun_sc VSS sg13_lv_nmos w=2u l=0.13u
X5 BN gsn VSS VSS sg13_lv_nmos w=10u l=0.5u
X6 VSS gcn xbalun_sc VSS sg13_lv_nmos w=10u l=0.5u
X7 PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u
X8 xswitch_pdbuf PDB VSS VSS sg13_lv_nmos w=2u l=0.13u
X9 VDD xbalun_bpd VSS rsil l=31u w=4u
X10 VDD xbalun_bpd VSS rsil l=31u w=4u
X11 xbalun_sc xbalun_sb VSS rsil l=12.5u w=4u
X12 LGB LFA VSS rsil l=30u w=1u
X13 VBP gp VSS rppd l=5.6u w=1u b=0
X14 VBG g VSS rppd l=3.4u w=1u b=0
X15 VBN gsn VSS rppd l=10u w=1u b=0
X16 VBN gcn VSS rppd l=10u w=1u b=0
X17 RFIN LGA cap_cmim l=62u w=62u
X18 LGB gp cap_cmim l=48.5u w=48.5u
X19 xbalun_cbt g cap_cmim l=70u w=70u
X20 xbalun_sb VSS cap_cmim l=62u w=62u
X21 OUTP BP cap_cmim l=51.6u w=51.6u
X22 OUTN BN cap_cmim l=51.6u w=51.6u
X23 OUTP VCM VSS rppd l=38u w=1u b=0
X24 OUTN VCM VSS rppd l=38u w=1u b=0
X25 xbalun_bpd BP VSS rppd l=2u w=26u b=0
X26 LPB xbalun_cbt VSS rsil l=2u w=4u
X27 LGB xstep_fl VSS rsil l=13u w=1u
X28 LGB xstep_fl cap_cmim l=18u w=18u
X29 xstep_fl xstep_lgoff LFB VDD sg13_lv_pmos w=2u l=0.13u
X30 LFB xstep_lgon xstep_fl VSS sg13_lv_nmos w=2u l=0.13u
X31 LFB xstep_sh VSS rsil l=4u w=8u
X32 xstep_sh xstep_shb cap_cmim l=75u w=75u
X33 xstep_shb xstep_lgon VSS VSS sg13_lv_nmos w=2u l=0.13u
X34 xstep_lgn LOWGAIN VDD VDD sg13_lv_pmos w=2u l=0.13u
Cw0 LFB LGB 5f
Cw1 LFB VSS 3.0e-14
Cw2 LGB LFB 1e-15
Cw3 BN VSS 0.04p
Cw4 xstep_shb xbalun_sb 2f
Cw5 VBN gsn 3f
Cw6 net_1_2 LFA 1f
Rfloat0 net_1_2 0 1e15
Rlabel8 sh xstep_sh 1
.ends binbal_core
.subckt binbal_bias IREF VBN PDB VBP VBG VDD VSS
XMSW IREF PDB VBN VSS sg13_lv_nmos w=10u l=0.13u ng=5
XMBN DROP VBN VSS VSS sg13_lv_nmos w=30u l=0.5u ng=3
XRDROP VBN DROP VSS rppd w=1u l=1.2u
XMNP VBP VBN VSS VSS sg13_lv_nmos w=120u l=0.5u ng=12
XMPD VBP VBP VDD VDD sg13_lv_pmos w=9u l=0.13u ng=5
XMNL LEG VBN VSS VSS sg13_lv_nmos w=30u l=0.5u ng=3
XMPL LEG LEG VDD VDD sg13_lv_pmos w=200u l=0.5u ng=100
XMPG VBG LEG VDD VDD sg13_lv_pmos w=1000u l=0.5u ng=500
XMSR VBG VBG SOURCE VSS sg13_lv_nmos w=30u l=0.13u ng=15
.ends binbal_bias
