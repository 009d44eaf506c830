* Lumped coil with a Q of 12 at 2.44 GHz, hand-written

* Values of the four coils, shared by the top level and the LNA benches
.param coil_lg=6.4n coil_ls=1.5n coil_lin=3n coil_ld=6.8n

.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.141592653589793*2.44e9*l/12}
.ends coil
