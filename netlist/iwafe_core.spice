* iwafe_core: the drawn core, the four leaf cells without their coils
.subckt iwafe_core vdd vss iref gate source d1 s2 lna_out lop lon ifp ifn
xbias vdd vss iref vg vcg vmir vlo vq vsf iwafe_bias
* The cascode gate sits at vdd, which leaves M1 the most Vds at cold
xlna vdd vss gate source d1 s2 lna_out vg vdd iwafe_lna
xmix vdd vss lna_out lop lon mixp mixn vcg vmir vlo vq iwafe_mixer
xbuf vdd vss mixp mixn ifp ifn vsf iwafe_ifbuf

* Wire estimates between the leaves and out to the pads and coils
* The drawn core is checked without these lines (make build/iwafe_core.spice)
xwire_gate gate vss cparasitic c=15f
xwire_source source vss cparasitic c=10f
xwire_d1 d1 vss cparasitic c=15f
xwire_s2 s2 vss cparasitic c=15f
xwire_lna_out lna_out vss cparasitic c=30f
xwire_lop lop vss cparasitic c=20f
xwire_lon lon vss cparasitic c=20f
xwire_mixp mixp vss cparasitic c=20f
xwire_mixn mixn vss cparasitic c=20f
xwire_ifp ifp vss cparasitic c=30f
xwire_ifn ifn vss cparasitic c=30f
.ends iwafe_core
