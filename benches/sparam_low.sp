* binbal sparam_low: S11 and mu in low gain, mixer loads in place
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply
vref vref 0 {vdd}
xref iref vref bench_reference

* ports, outputs blocked at DC, mixer quad in place
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cloadp outp 0 100f
cloadn outn 0 100f
* mixer common mode, 0.6 V through its own 1 kohm
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
cblockp outp portp 1u
cblockn outn portn 1u
vport2 portp 0 dc 0 ac 0 portnum 2 z0 50
vport3 portn 0 dc 0 ac 0 portnum 3 z0 50
vpd pdsrc 0 0
rpd pdsrc pd 500
* low gain
vlg lgsrc 0 {vdd}
rlg lgsrc lowgain 500

.control
* S11 with only the mixer loads: open the output ports first
alter cblockp = 1e-30
alter cblockn = 1e-30
ac lin 115 0.3G 6G
let zin = v(rfin) / (-i(vport1))
let s11 = (zin - 50) / (zin + 50)
let s11db = db(s11)
set wr_singlescale
set wr_vecnames
wrdata s11_low.txt s11db
meas ac s11_max_db max s11db

* three-port S, then RFIN against the differential mode
alter cblockp = 1u
alter cblockn = 1u
sp lin 300 0.1G 30G
let s11m = s_1_1
let s1d = (s_1_2 - s_1_3) / sqrt(2)
let sd1 = (s_2_1 - s_3_1) / sqrt(2)
let sdd = (s_2_2 - s_2_3 - s_3_2 + s_3_3) / 2
let delta = s11m * sdd - s1d * sd1
let mu = (1 - mag(s11m)^2) / (mag(sdd - delta * conj(s11m)) + mag(s1d * sd1))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"
.endc
.end
