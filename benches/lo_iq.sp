* iwafe_iq short bench: the bias, the divider and both mixers' LO inputs, from the operating point
.include netlist/iwafe_iq.spice
.include benches/lo2.spice

vdd vdd 0 {vdd}
* The divider and its LO drivers on a supply of their own, to read their current
vddlo vddlo 0 {vdd}
iref vdd iref 50u
xbias vdd 0 iref vg vcg vmir vlo vq vsf iwafe_bias

* No LNA: lna_out returns to vdd through a copy of Ld, and the mixers' IF outputs are left open
xld vdd lna_out coil l={coil_ld}
xmix vdd vddlo 0 lna_out lo2p lo2n mip min mqp mqn vcg vmir vlo vq vsf iwafe_iq_mixers

* The start state: the master latch tipped by 0.1 V, since a balanced divider can stay balanced
.ic v(xmix.xdiv.mp)=0.85 v(xmix.xdiv.mn)=0.95

.control
option gear reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(xmix.xmixi.glp) v(xmix.xmixi.gln) v(xmix.xmixq.glp) v(xmix.xmixq.gln) v(xmix.xdiv.ckp) v(xmix.xdiv.ckn) i(vddlo)

* The bias is up from the start, so 11.5 ns settle the LO coupling (RC at most 5 ns), then
* the last 20 LO periods give the quadrature and the swing
tran 4p 20n 0 4p
meas tran lo_supply avg i(vddlo) from=11.56n to=20n
let div_current_ma = -lo_supply * 1000
print div_current_ma
wrdata lo_iq.dat v(xmix.xmixi.glp) v(xmix.xmixi.gln) v(xmix.xmixq.glp) v(xmix.xmixq.gln) v(xmix.xdiv.ckp) v(xmix.xdiv.ckn)
.endc
.end
