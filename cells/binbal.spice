* binbal: core, bias bank and the off-core inductors
.include inductor_q8.spice
.include binbal_core.spice
.include binbal_bias.spice

.subckt binbal RFIN OUTP OUTN VCM PD IREF VDD VSS
xcore RFIN LGA LGB LFA LFB LPB OUTP OUTN VCM PD PDB VBN VBP VBG VDD VSS binbal_core
xbias IREF VBN PDB VBP VBG VDD VSS binbal_bias

* gate, feedback and peaking inductors, off core
xlg LGA LGB inductor_q8 l=1.0n
xlf LFA LFB inductor_q8 l=8.4n
* series peaking between X and CB, so the balun gates leave X at 6 GHz
xlp LFB LPB inductor_q8 l=0.5n
.ends binbal
