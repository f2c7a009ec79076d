* binbal tran: wake-up from PD release, 2.4 GHz tone at -40 dBm, active power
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

* PD released at 50 ns
vpd pdsrc 0 pulse({vdd} 0 50n 200p 200p 1 2)
rpd pdsrc pd 500
* high gain
vlg lgsrc 0 0
rlg lgsrc lowgain 500

.control
save v(outp) v(outn) v(pd) v(vdd) i(vdd) v(xdut.xcore.gp) v(xdut.xcore.g) v(xdut.vbp) v(xdut.vbg) v(iref)
tran 5p 250n 0 10p
let vdiff = v(outp) - v(outn)
let pdv = v(pd)
set wr_singlescale
set wr_vecnames
wrdata tran.txt vdiff pdv

let supply_power = -i(vdd) * v(vdd)
meas tran power_w avg supply_power from=200n to=250n
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"

* MP1 gate and the shared balun gate, at release and at the end
meas tran gp_release_v find v(xdut.xcore.gp) at=50n
meas tran gp_final_v find v(xdut.xcore.gp) at=250n
meas tran g_release_v find v(xdut.xcore.g) at=50n
meas tran g_final_v find v(xdut.xcore.g) at=250n
.endc
.end
