* binbal ring: current kick into X, ring-down of the whole LNA with its terminations
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply
vref vref 0 {vdd}
xref iref vref bench_reference

* passive terminations: 50 ohm source, mixer quad
vsrc src 0 dc 0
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

* 30 fC into X at 5 ns, a few tens of mV, so the stage stays linear
ikick 0 xdut.lfb pulse(0 0.5m 5n 20p 20p 40p 1)

.control
save v(xdut.lfb)
tran 1p 35n 0 1p
let vx = v(xdut.lfb)
set wr_singlescale
set wr_vecnames
wrdata ring.txt vx
.endc
.end
