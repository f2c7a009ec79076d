* binbal_core: input stage, balun, output coupling and power-down switches, the drawn cell
.include lna_input.spice
.include balun.spice
.include output_coupling.spice
.include pd_switches.spice
.include gain_step.spice

.subckt binbal_core RFIN LGA LGB LFA LFB LPB OUTP OUTN VCM PD PDB LOWGAIN VBN VBP VBG VDD VSS
xinput RFIN LGA LGB LFA LFB GP VBP VDD VSS lna_input
xbalun LPB BP BN G GSN GCN VBG VBN VDD VSS balun
xcoupling BP BN OUTP OUTN VCM VSS output_coupling
xswitch PD PDB VBN VBP VBG GP G GSN GCN VDD VSS pd_switches
xstep LOWGAIN LGB LFB VDD VSS gain_step

.ends binbal_core
