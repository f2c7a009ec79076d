* binbal switch_loads: three-port impedance of LGB, LFB and LFA at 1 GHz in high gain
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
* Each test current in turn, with the voltage of all three nodes. Two cores are compared by
* inverting each impedance matrix, so the stage and the off-core inductors that tie
* the nodes together cancel between cores biased alike.
op
let x_dc = v(xdut.lfb)
echo "x_dc_v = $&x_dc"
alter @itestlgb[acmag] = 1
ac lin 1 1G 1G
let z_lgb_lgb_re = real(v(xdut.lgb))
let z_lgb_lgb_im = imag(v(xdut.lgb))
echo "z_lgb_lgb_re = $&z_lgb_lgb_re"
echo "z_lgb_lgb_im = $&z_lgb_lgb_im"
let z_lgb_lfb_re = real(v(xdut.lfb))
let z_lgb_lfb_im = imag(v(xdut.lfb))
echo "z_lgb_lfb_re = $&z_lgb_lfb_re"
echo "z_lgb_lfb_im = $&z_lgb_lfb_im"
let z_lgb_lfa_re = real(v(xdut.lfa))
let z_lgb_lfa_im = imag(v(xdut.lfa))
echo "z_lgb_lfa_re = $&z_lgb_lfa_re"
echo "z_lgb_lfa_im = $&z_lgb_lfa_im"
alter @itestlgb[acmag] = 0

alter @itestlfb[acmag] = 1
ac lin 1 1G 1G
let z_lfb_lgb_re = real(v(xdut.lgb))
let z_lfb_lgb_im = imag(v(xdut.lgb))
echo "z_lfb_lgb_re = $&z_lfb_lgb_re"
echo "z_lfb_lgb_im = $&z_lfb_lgb_im"
let z_lfb_lfb_re = real(v(xdut.lfb))
let z_lfb_lfb_im = imag(v(xdut.lfb))
echo "z_lfb_lfb_re = $&z_lfb_lfb_re"
echo "z_lfb_lfb_im = $&z_lfb_lfb_im"
let z_lfb_lfa_re = real(v(xdut.lfa))
let z_lfb_lfa_im = imag(v(xdut.lfa))
echo "z_lfb_lfa_re = $&z_lfb_lfa_re"
echo "z_lfb_lfa_im = $&z_lfb_lfa_im"
alter @itestlfb[acmag] = 0

alter @itestlfa[acmag] = 1
ac lin 1 1G 1G
let z_lfa_lgb_re = real(v(xdut.lgb))
let z_lfa_lgb_im = imag(v(xdut.lgb))
echo "z_lfa_lgb_re = $&z_lfa_lgb_re"
echo "z_lfa_lgb_im = $&z_lfa_lgb_im"
let z_lfa_lfb_re = real(v(xdut.lfb))
let z_lfa_lfb_im = imag(v(xdut.lfb))
echo "z_lfa_lfb_re = $&z_lfa_lfb_re"
echo "z_lfa_lfb_im = $&z_lfa_lfb_im"
let z_lfa_lfa_re = real(v(xdut.lfa))
let z_lfa_lfa_im = imag(v(xdut.lfa))
echo "z_lfa_lfa_re = $&z_lfa_lfa_re"
echo "z_lfa_lfa_im = $&z_lfa_lfa_im"
alter @itestlfa[acmag] = 0

.endc
.end
