* iwafe_core: the drawn core, the four leaf cells without their coils
.subckt iwafe_core vdd vss iref gate source d1 s2 lna_out lop lon ifp ifn
xbias vdd vss iref vg vcg vmir vlo vq vsf iwafe_bias
* The cascode gate sits at vdd, which leaves M1 the most Vds at cold
xlna vdd vss gate source d1 s2 lna_out vg vdd iwafe_lna
xmix vdd vss lna_out lop lon mixp mixn vcg vmir vlo vq iwafe_mixer
xbuf vdd vss mixp mixn ifp ifn vsf iwafe_ifbuf
.ends iwafe_core
