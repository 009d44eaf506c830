* iwafe_iq IF quadrature: bias, divider, both mixers and IF buffers, lna_out fed as by the LNA
.include netlist/iwafe_iq.spice
.include benches/lo2.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias vdd 0 iref vg vcg vmir vlo vq vsf iwafe_bias

* LNA stand-in: its output impedance at 2.40 GHz at tt (266 ohm in parallel with 9.4 nH, from
* the model bench's .ac of the LNA) and a 2.40 GHz current that gives the IF of a -50 dBm input.
* The LNA and its coils are common to both paths, so they set no quadrature error.
rnor lna_out vdd 266
lnor lna_out vdd 9.4n
inor vdd lna_out dc 0 sin(0 {inor} 2.40e9)
.param inor=68u

xmix vdd vdd 0 lna_out lo2p lo2n mip min mqp mqn vcg vmir vlo vq vsf iwafe_iq_mixers
xbufi vdd 0 mip min ifip ifin vsf iwafe_ifbuf
xbufq vdd 0 mqp mqn ifqp ifqn vsf iwafe_ifbuf

* wire estimates of the core
xwire_lna_out lna_out 0 cparasitic c=45f
xwire_mip mip 0 cparasitic c=20f
xwire_min min 0 cparasitic c=20f
xwire_mqp mqp 0 cparasitic c=20f
xwire_mqn mqn 0 cparasitic c=20f
xwire_ifip ifip 0 cparasitic c=30f
xwire_ifin ifin 0 cparasitic c=30f
xwire_ifqp ifqp 0 cparasitic c=30f
xwire_ifqn ifqn 0 cparasitic c=30f

* IF loads
rifi ifip ifin 2k
cifi ifip ifin 2p
rifq ifqp ifqn 2k
cifq ifqp ifqn 2p

.ic v(xmix.xdiv.mp)=0.85 v(xmix.xdiv.mn)=0.95

.control
option gear reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 4.17p 48.4n 0 8.33p
wrdata if_iq.dat v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
