* binbal_core: input stage, balun and power-down switches, the drawn cell
.include lna_input.spice
.include balun.spice
.include pd_switches.spice

.subckt binbal_core RFIN LGA LGB LFA LFB OUTP OUTN PD VBN VBP VBG VDD VSS
xinput RFIN LGA LGB LFA LFB GP VBP VDD VSS lna_input
xbalun LFB OUTP OUTN G GSN GCN VBG VBN VDD VSS balun
xswitch PD VBN VBP VBG GP G GSN GCN VDD VSS pd_switches

* wire-load estimates
* These stand in for routing and the cap_cmim bottom plates until the cell is
* drawn and extracted; delete this group then.
xwire_in LGB VSS cparasitic c=150f
xwire_x LFB VSS cparasitic c=100f
xwire_g G VSS cparasitic c=30f
xwire_gp GP VSS cparasitic c=30f
* bottom plates at 7.1 aF/um2 of Metal5: CIN on LGA, CB on G, CP on GP
xplate_cin LGA VSS cparasitic c=109f
xplate_cb G VSS cparasitic c=35f
xplate_cp GP VSS cparasitic c=17f
xwire_outp OUTP VSS cparasitic c=30f
xwire_outn OUTN VSS cparasitic c=30f
.ends binbal_core
