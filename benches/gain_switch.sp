* binbal gain_switch: LOWGAIN raised and lowered while awake, 2.4 GHz tone at -40 dBm
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply
vref vref 0 {vdd}
xref iref vref bench_reference

* -40 dBm available from 50 ohm is 6.3246 mV of EMF
vsrc src 0 dc 0 sin(0 6.3246m 2.4G)
rsrc src rfin 50
cloadp outp 0 100f
cloadn outn 0 100f
* mixer common mode, 0.6 V through its own 1 kohm
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k

vpd pdsrc 0 0
rpd pdsrc pd 500

* LOWGAIN high from 22 ns to 47 ns
vlg lgsrc 0 pulse(0 {vdd} 22n 200p 200p 25n 1)
rlg lgsrc lowgain 500

.control
save v(outp) v(outn) v(lowgain)
tran 5p 72n 0 10p
let vdiff = v(outp) - v(outn)
let lgv = v(lowgain)
set wr_singlescale
set wr_vecnames
wrdata gain_switch.txt vdiff lgv
.endc
.end
