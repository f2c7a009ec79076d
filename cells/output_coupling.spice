* binbal output coupling: the balun outputs AC-coupled to the mixer pins, held at VCM

.subckt output_coupling BP BN OUTP OUTN VCM VSS
* bottom plates on the driven side, top plates on the pins
* 4 pF, 40 times the mixer's 100 fF, so the divider costs about 0.2 dB
XCOP OUTP BP cap_cmim w=51.6u l=51.6u
XCON OUTN BN cap_cmim w=51.6u l=51.6u

* 10 kohm on each pin, a corner near 4 MHz
XRVP OUTP VCM VSS rppd w=1u l=38u
XRVN OUTN VCM VSS rppd w=1u l=38u
.ends output_coupling
