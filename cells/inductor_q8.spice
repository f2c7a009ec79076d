* off-core inductor, Q of 8 at 6 GHz

.subckt inductor_q8 A B l=1n
L1 A mid {l}
R1 mid B {2*3.14159265358979*6e9*l/8}
.ends inductor_q8
