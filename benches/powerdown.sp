* binbal powerdown: supply and reference current after PD is asserted from the active state
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply, IREF read on its output
vref vref 0 {vdd}
xref irefsrc vref bench_reference
viref irefsrc iref 0

vsrc src 0 dc 0
rsrc src rfin 50
cloadp outp 0 100f
cloadn outn 0 100f
* mixer common mode, 0.6 V through its own 1 kohm
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k

* PD asserted at 20 ns
vpd pdsrc 0 pulse(0 {vdd} 20n 200p 200p 1 2)
rpd pdsrc pd 500
* high gain
vlg lgsrc 0 0
rlg lgsrc lowgain 500

.control
* a transient, because a failed operating point falls back to one silently
save i(vdd) i(viref) v(iref) v(xdut.vbn) v(xdut.vbp) v(xdut.vbg) v(outp)
tran 100p 600n

* active state before the edge
meas tran idd_active avg i(vdd) from=10n to=20n
let idd_active_ma = -idd_active * 1e3
echo "idd_active_ma = $&idd_active_ma"
meas tran iref_active avg i(viref) from=10n to=20n
let iref_active_ua = iref_active * 1e6
echo "iref_active_ua = $&iref_active_ua"

* The window opens 480 ns after the edge. CO recharges through the 10 kohm pin bias and
* the bench's 1 kohm (45 ns), and its 20 uA from VDD through RD falls under 1 nA by then.
meas tran idd avg i(vdd) from=500n to=600n
let idd_pd_ua = -idd * 1e6
echo "idd_pd_ua = $&idd_pd_ua"
meas tran iref_avg avg i(viref) from=500n to=600n
let iref_pd_ua = iref_avg * 1e6
echo "iref_pd_ua = $&iref_pd_ua"
meas tran vbn_pd_v find v(xdut.vbn) at=600n
meas tran iref_pd_v find v(iref) at=600n
.endc
.end
