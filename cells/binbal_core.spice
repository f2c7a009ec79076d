* binbal_core: input stage, balun and power-down switches, the drawn cell
.include lna_input.spice
.include balun.spice
.include pd_switches.spice

.subckt binbal_core RFIN LGA LGB LFA LFB OUTP OUTN PD PDB VBN VBP VBG VDD VSS
xinput RFIN LGA LGB LFA LFB GP VBP VDD VSS lna_input
xbalun LFB OUTP OUTN G GSN GCN VBG VBN VDD VSS balun
xswitch PD PDB VBN VBP VBG GP G GSN GCN VDD VSS pd_switches

.ends binbal_core
