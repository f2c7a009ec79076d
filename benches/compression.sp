* binbal compression: a 2.4 GHz tone stepped from -40 to -6 dBm available, 30 ns a step
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply
vref vref 0 {vdd}
xref iref vref bench_reference

* EMF amplitude of each step: -40, -30, -26, -23, -20, -18, -16, -14, -12, -10, -8, -6 dBm
venvelope emf 0 pwl(0n 6.325m 30n 6.325m 30.2n 20m 60n 20m 60.2n 31.7m 90n 31.7m 90.2n 44.77m
+ 120n 44.77m 120.2n 63.25m 150n 63.25m 150.2n 79.62m 180n 79.62m 180.2n 100.2m 210n 100.2m
+ 210.2n 126.2m 240n 126.2m 240.2n 158.9m 270n 158.9m 270.2n 200m 300n 200m 300.2n 251.8m
+ 330n 251.8m 330.2n 317m 360n 317m)
bsrc src 0 v = v(emf) * sin(6.283185307179586 * 2.4e9 * time)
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
save v(outp) v(outn) v(emf)
* The gain is read over the last 10 ns of each step, after the G and MP1 gate feeds
* (about 12 ns) have taken up the bias shift of the larger tone.
tran 2p 360n 0 2p
let vdiff = v(outp) - v(outn)
let emf = v(emf)
set wr_singlescale
set wr_vecnames
wrdata compression.txt vdiff emf
.endc
.end
