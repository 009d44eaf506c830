* Lumped coil with a Q of 12 at 2.44 GHz, hand-written

.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.141592653589793*2.44e9*l/12}
.ends coil
