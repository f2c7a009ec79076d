* binbal powerdown: supply current with PD high, bench reference on its own supply
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply
vref vref 0 {vdd}
xref iref vref bench_reference

vsrc src 0 dc 0
rsrc src rfin 50
cloadp outp 0 100f
cloadn outn 0 100f
* mixer common mode, 0.6 V through its own 1 kohm
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
vpd pdsrc 0 {vdd}
rpd pdsrc pd 500

.control
* a transient, because a failed operating point falls back to one silently
save i(vdd) i(vref) v(iref) v(xdut.vbp) v(xdut.vbg)
tran 100p 200n
meas tran idd avg i(vdd) from=150n to=200n
let idd_pd_ua = -idd * 1e6
echo "idd_pd_ua = $&idd_pd_ua"
meas tran iref_avg avg i(vref) from=150n to=200n
let iref_pd_ua = -iref_avg * 1e6
echo "iref_pd_ua = $&iref_pd_ua"
meas tran vbn_pd_v find v(iref) at=200n
.endc
.end
