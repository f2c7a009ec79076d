* binbal ac: gain, amplitude and phase imbalance, 50 ohm source, mixer loads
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
* high gain
vlg lgsrc 0 0
rlg lgsrc lowgain 500

* second gain setting's switch loads, off unless probes=1
.param probes=0
xprobe_lgb xdut.lgb 0 cparasitic c={40f*probes}
xprobe_lfb xdut.lfb 0 cparasitic c={60f*probes}
xprobe_lfa xdut.lfa 0 cparasitic c={30f*probes}

.control
ac lin 115 0.3G 6G
let vdiff = v(outp) - v(outn)
let gain = vdiff / 0.5
meas ac gain_min_db min vdb(gain)
meas ac gain_max_db max vdb(gain)
meas ac gain_2g4_db find vdb(gain) at=2.4G
let split = vdb(outp) - vdb(outn)
let gain_db = vdb(gain)
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain_db split
let turn = 180 / pi * (cph(v(outp)) - cph(v(outn)))
meas ac split_6g find split at=6G
meas ac turn_6g find turn at=6G
let imbalance = abs(split_6g)
* wrap the phase difference into one turn before taking its distance from 180
let wrapped = turn_6g - 360 * floor(turn_6g / 360)
let phase_error = abs(wrapped - 180)
echo "imbalance_6g_db = $&imbalance"

* greatest split over the band, with its frequency
let split_size = abs(split)
let imbalance_band_db = vecmax(split_size)
let index = 0
let where = 0
dowhile index < length(split_size)
  if split_size[index] = imbalance_band_db
    let where = frequency[index]
  end
  let index = index + 1
end
let imbalance_band_ghz = real(where) / 1e9
echo "imbalance_band_db = $&imbalance_band_db"
echo "imbalance_band_ghz = $&imbalance_band_ghz"
echo "phase_error_6g_deg = $&phase_error"
.endc
.end
