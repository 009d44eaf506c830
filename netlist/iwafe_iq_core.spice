* iwafe_iq_core: bias, LNA, the divider with its two mixers, and two IF buffers

* The divider and the I and Q mixers on lna_out
* Short benches take this level without the LNA and the buffers
.subckt iwafe_iq_mixers vdd vddlo vss lna_out lo2p lo2n mip min mqp mqn vcg vmir vlo vq vsf
xdiv vddlo vss lo2p lo2n lip lin lqp lqn vsf iwafe_div
xmixi vdd vss lna_out lip lin mip min vcg vmir vlo vq iwafe_iqmix
xmixq vdd vss lna_out lqp lqn mqp mqn vcg vmir vlo vq iwafe_iqmix

* LO lines from the drivers to the mixers, equal by design: the drawn length of a mirrored pair
xwire_lip lip vss cparasitic c=40f
xwire_lin lin vss cparasitic c=40f
xwire_lqp lqp vss cparasitic c=40f
xwire_lqn lqn vss cparasitic c=40f
.ends iwafe_iq_mixers

.subckt iwafe_iq_core vdd vss iref gate source d1 s2 lna_out lo2p lo2n ifip ifin ifqp ifqn
xbias vdd vss iref vg vcg vmir vlo vq vsf iwafe_bias
* The cascode gate sits at vdd, as in iwafe_core
xlna vdd vss gate source d1 s2 lna_out vg vdd iwafe_lna
* The divider's supply pin is its own at this level, so the short benches can read its current
xmix vdd vdd vss lna_out lo2p lo2n mip min mqp mqn vcg vmir vlo vq vsf iwafe_iq_mixers
xbufi vdd vss mip min ifip ifin vsf iwafe_ifbuf
xbufq vdd vss mqp mqn ifqp ifqn vsf iwafe_ifbuf

* Wire estimates between the leaves and out to the pads and coils
* lna_out runs to both mixers, and vsf reaches the divider too
xwire_gate gate vss cparasitic c=15f
xwire_source source vss cparasitic c=10f
xwire_d1 d1 vss cparasitic c=15f
xwire_s2 s2 vss cparasitic c=15f
xwire_lna_out lna_out vss cparasitic c=45f
xwire_lo2p lo2p vss cparasitic c=20f
xwire_lo2n lo2n vss cparasitic c=20f
xwire_mip mip vss cparasitic c=20f
xwire_min min vss cparasitic c=20f
xwire_mqp mqp vss cparasitic c=20f
xwire_mqn mqn vss cparasitic c=20f
xwire_ifip ifip vss cparasitic c=30f
xwire_ifin ifin vss cparasitic c=30f
xwire_ifqp ifqp vss cparasitic c=30f
xwire_ifqn ifqn vss cparasitic c=30f
.ends iwafe_iq_core
