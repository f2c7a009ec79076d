* binbal sparam: S11 with the mixer loads, mu of RFIN to the differential output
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
* high gain
vlg lgsrc 0 0
rlg lgsrc lowgain 500

* second gain setting's switch loads, off unless probes=1
.param probes=0
xprobe_lgb xdut.lgb 0 cparasitic c={40f*probes}
xprobe_lfb xdut.lfb 0 cparasitic c={60f*probes}
xprobe_lfa xdut.lfa 0 cparasitic c={30f*probes}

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
wrdata s11.txt s11db
meas ac s11_max_db max s11db
let worst = vecmax(s11db)
let index = 0
let where = 0
dowhile index < length(s11db)
  if s11db[index] = worst
    let where = frequency[index]
  end
  let index = index + 1
end
let s11_worst_ghz = real(where) / 1e9
echo "s11_worst_ghz = $&s11_worst_ghz"
meas ac s11_2g4_db find s11db at=2.4G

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
wrdata mu.txt mu
echo "mu_min = $&mu_min"

* single-ended three-port for the common-mode sweep in binbal.mixedmode
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s13_re = real(s_1_3)
let s13_im = imag(s_1_3)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
let s23_re = real(s_2_3)
let s23_im = imag(s_2_3)
let s31_re = real(s_3_1)
let s31_im = imag(s_3_1)
let s32_re = real(s_3_2)
let s32_im = imag(s_3_2)
let s33_re = real(s_3_3)
let s33_im = imag(s_3_3)
wrdata sparam.txt s11_re s11_im s12_re s12_im s13_re s13_im s21_re s21_im s22_re s22_im
+ s23_re s23_im s31_re s31_im s32_re s32_im s33_re s33_im
.endc
.end
