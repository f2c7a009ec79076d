* binbal startup: supply ramp with PD low, then a 2.4 GHz tone
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal

* supply and bench reference ramp together in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vref vref 0 pwl(0 0 100n {vdd})
xref iref vref bench_reference

* tone from 150 ns, -40 dBm available
vsrc src 0 dc 0 sin(0 6.3246m 2.4G 150n)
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
save v(outp) v(outn) i(vdd) v(xdut.lfb)
tran 5p 280n 0 10p
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdiff

meas tran x_final_v find v(xdut.lfb) at=280n
meas tran idd avg i(vdd) from=230n to=280n
let supply_ma = -idd * 1e3
echo "supply_ma = $&supply_ma"
.endc
.end
