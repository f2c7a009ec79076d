* binbal: core, bias bank and the off-core inductors
.include inductor_q8.spice
.include binbal_core.spice
.include binbal_bias.spice

.subckt binbal RFIN OUTP OUTN PD IREF VDD VSS
xcore RFIN LGA LGB LFA LFB OUTP OUTN PD PDB IREF VBP VBG VDD VSS binbal_core
xbias IREF PDB VBP VBG VDD VSS binbal_bias

* gate inductor and feedback inductor, off core
xlg LGA LGB inductor_q8 l=1.0n
xlf LFA LFB inductor_q8 l=8.4n
.ends binbal
