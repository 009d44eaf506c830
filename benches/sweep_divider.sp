* iwafe_iq divider range: the bias, the divider and both mixers' LO inputs, one clock point
.include netlist/iwafe_iq.spice
.include benches/lo2.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias vdd 0 iref vg vcg vmir vlo vq vsf iwafe_bias
xld vdd lna_out coil l={coil_ld}
xmix vdd vdd 0 lna_out lo2p lo2n mip min mqp mqn vcg vmir vlo vq vsf iwafe_iq_mixers

* The start state, one latch tipped by 0.1 V, since a balanced divider can stay balanced
.ic v(xmix.xdiv.mp)=0.85 v(xmix.xdiv.mn)=0.95

.control
option gear reltol=1e-4
set wr_singlescale
set wr_vecnames

* 21 ns to settle, then at least 20 LO periods to the end at 30 ns
tran 2p 30n 21n 2p
wrdata sweep_divider.dat v(xmix.xmixi.glp) v(xmix.xmixi.gln) v(xmix.xmixq.glp) v(xmix.xmixq.gln)
.endc
.end
