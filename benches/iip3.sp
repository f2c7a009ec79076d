* binbal iip3: two tones at 2.40 and 2.42 GHz, -30 dBm each
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply
vref vref 0 {vdd}
xref iref vref bench_reference

* two tones of 20 mV EMF, -30 dBm available each
vtone1 src mid dc 0 sin(0 20m 2.40G)
vtone2 mid 0 dc 0 sin(0 20m 2.42G)
rsrc src rfin 50
cloadp outp 0 100f
cloadn outn 0 100f
* mixer common mode, 0.6 V through its own 1 kohm
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
vpd pdsrc 0 0
rpd pdsrc pd 500
* high gain
vlg lgsrc 0 0
rlg lgsrc lowgain 500

.control
save v(outp) v(outn)
* the window from 20 ns holds two periods of the 20 MHz spacing
tran 2p 121n 0 2p
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt vdiff
.endc
.end
