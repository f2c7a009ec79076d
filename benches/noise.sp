* binbal noise: noise figure from .noise, source noise referred to 290 K
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply
vref vref 0 {vdd}
xref iref vref bench_reference

* source and mixer quad
* noisy=0 keeps the source out of inoise, so the 290 K source is added below whatever .temp is
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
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
noise v(outp, outn) vsrc lin 58 0.3G 6G
setplot noise1
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf = 10 * log10(factor)
set wr_singlescale
set wr_vecnames
wrdata noise.txt nf
* meas does not work on noise vectors, so the worst point is found by hand
let nf_max_db = vecmax(nf)
let index = 0
let where = 0
dowhile index < length(nf)
  if nf[index] = nf_max_db
    let where = frequency[index]
  end
  let index = index + 1
end
let nf_worst_ghz = real(where) / 1e9
let nf_6g_db = nf[length(nf) - 1]
let last_ghz = real(frequency[length(nf) - 1]) / 1e9
echo "nf_max_db = $&nf_max_db"
echo "nf_worst_ghz = $&nf_worst_ghz"
echo "nf_top_db = $&nf_6g_db"
echo "nf_top_ghz = $&last_ghz"
.endc
.end
