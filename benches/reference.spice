* bench reference: 100 uA into a PMOS mirror on the reference's own supply
* The mirror's compliance ends near VSUP - 0.2 V, so its output collapses once the IREF path opens.

.subckt bench_reference OUT VSUP
iref diode 0 100u
xmd diode diode VSUP VSUP sg13_lv_pmos w=20u l=1u ng=4
xmo OUT diode VSUP VSUP sg13_lv_pmos w=20u l=1u ng=4
.ends bench_reference
