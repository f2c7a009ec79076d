* binbal switch_loads: capacitance at LGB, LFB and LFA in high gain, from a 1 GHz test current
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply
vref vref 0 {vdd}
xref iref vref bench_reference

* quiet source and mixer quad, as in the ac bench
vsrc src 0 dc 0 ac 0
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

* 1 A test currents, one node at a time
itestlgb 0 xdut.lgb dc 0 ac 0
itestlfb 0 xdut.lfb dc 0 ac 0
itestlfa 0 xdut.lfa dc 0 ac 0

.control
* The node's admittance to the test current, read as a capacitance. Only the difference
* between two cores means anything, since each node also carries the stage around it.
alter @itestlgb[acmag] = 1
ac lin 1 1G 1G
let lgb_ff = imag(1 / v(xdut.lgb)) / (2 * pi * 1e9) * 1e15
echo "lgb_ff = $&lgb_ff"
alter @itestlgb[acmag] = 0

alter @itestlfb[acmag] = 1
ac lin 1 1G 1G
let lfb_ff = imag(1 / v(xdut.lfb)) / (2 * pi * 1e9) * 1e15
echo "lfb_ff = $&lfb_ff"
alter @itestlfb[acmag] = 0

alter @itestlfa[acmag] = 1
ac lin 1 1G 1G
let lfa_ff = imag(1 / v(xdut.lfa)) / (2 * pi * 1e9) * 1e15
echo "lfa_ff = $&lfa_ff"
.endc
.end
