* binbal op: node levels, balun source levels and supply current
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
vpd pdsrc 0 0
rpd pdsrc pd 500
* high gain
vlg lgsrc 0 0
rlg lgsrc lowgain 500

.control
op

* balun outputs, coupled pins, bias lines and the reference
let bp_v = v(xdut.xcore.bp)
let bn_v = v(xdut.xcore.bn)
let outp_v = v(outp)
let outn_v = v(outn)
let x_v = v(xdut.lfb)
let vbn_v = v(xdut.vbn)
let iref_v = v(iref)
let iref_ua = i(viref) * 1e6
let vbp_v = v(xdut.vbp)
let vbg_v = v(xdut.vbg)
let vbg_headroom_v = v(vdd) - v(xdut.vbg)
echo "bp_v = $&bp_v"
echo "bn_v = $&bn_v"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "x_v = $&x_v"
echo "vbn_v = $&vbn_v"
echo "iref_v = $&iref_v"
echo "iref_ua = $&iref_ua"
echo "vbp_v = $&vbp_v"
echo "vbg_v = $&vbg_v"
echo "vbg_headroom_v = $&vbg_headroom_v"

* supply current
let supply_ma = -i(vdd) * 1e3
echo "supply_ma = $&supply_ma"
.endc
.end
