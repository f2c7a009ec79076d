* binbal feeds: impedance of each gate feed (GP, G, GSN, GCN) in the whole active circuit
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

* 1 uA test currents into the gates, one driven at a time
itestgp 0 xdut.xcore.gp dc 0 ac 0
itestg 0 xdut.xcore.g dc 0 ac 0
itestgsn 0 xdut.xcore.gsn dc 0 ac 0
itestgcn 0 xdut.xcore.gcn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

alter @itestgp[acmag] = 1u
ac dec 100 1k 10G
let z = mag(v(xdut.xcore.gp)) / 1u
wrdata feed_gp.txt z
alter @itestgp[acmag] = 0

alter @itestg[acmag] = 1u
ac dec 100 1k 10G
let z = mag(v(xdut.xcore.g)) / 1u
wrdata feed_g.txt z
alter @itestg[acmag] = 0

alter @itestgsn[acmag] = 1u
ac dec 100 1k 10G
let z = mag(v(xdut.xcore.gsn)) / 1u
wrdata feed_gsn.txt z
alter @itestgsn[acmag] = 0

alter @itestgcn[acmag] = 1u
ac dec 100 1k 10G
let z = mag(v(xdut.xcore.gcn)) / 1u
wrdata feed_gcn.txt z
.endc
.end
