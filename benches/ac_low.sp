* binbal ac_low: gain in both settings, step and balance of the low setting
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply
vref vref 0 {vdd}
xref iref vref bench_reference

* source and mixer quad
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
cloadp outp 0 100f
cloadn outn 0 100f
* mixer common mode, 0.6 V through its own 1 kohm
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
vpd pdsrc 0 0
rpd pdsrc pd 500
vlg lgsrc 0 0
rlg lgsrc lowgain 500

.control
op
let supply = v(vdd)

* high gain
ac lin 115 0.3G 6G
let high_db = db((v(outp) - v(outn)) / 0.5)

* low gain
alter @vlg[dc] = op1.supply
ac lin 115 0.3G 6G
let gain_db = db((v(outp) - v(outn)) / 0.5)
let step_db = ac1.high_db - gain_db
let gain_step_min_db = vecmin(step_db)
let gain_min_db = vecmin(gain_db)
let gain_max_db = vecmax(gain_db)
meas ac gain_2g4_db find gain_db at=2.4G
meas ac outp_6g_db find vdb(outp) at=6G
meas ac outn_6g_db find vdb(outn) at=6G
let imbalance_6g_db = abs(outp_6g_db - outn_6g_db)
echo "gain_step_min_db = $&gain_step_min_db"
echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
echo "imbalance_6g_db = $&imbalance_6g_db"
set wr_singlescale
set wr_vecnames
wrdata ac_low.txt gain_db step_db
.endc
.end
