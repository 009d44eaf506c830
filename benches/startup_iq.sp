* iwafe_iq start-up: the short bench's bias, divider and both mixers' LO inputs, from a supply ramp
.include netlist/iwafe_iq.spice
.include benches/lo2.spice

* Supply and reference ramp up together in 1 ns, with the clock running from the start
vdd vdd 0 pwl(0 0 1n {vdd})
vddlo vddlo 0 pwl(0 0 1n {vdd})
iref vdd iref pwl(0 0 1n 50u)
xbias vdd 0 iref vg vcg vmir vlo vq vsf iwafe_bias

* No LNA: lna_out returns to vdd through a copy of Ld, and the mixers' IF outputs are left open
xld vdd lna_out coil l={coil_ld}
xmix vdd vddlo 0 lna_out lo2p lo2n mip min mqp mqn vcg vmir vlo vq vsf iwafe_iq_mixers

* A perfectly symmetric divider can stay balanced, since the simulation has no noise. A few mV
* of .ic at t = 0 decay through the loads before the supply is up, so 2 fF more on one master
* output break the tie instead: the clock's common mode then kicks the latch off balance.
* Either start state divides, and they differ only in sign.
cbreak xmix.xdiv.mp 0 2f

.control
option gear reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(xmix.xmixi.glp) v(xmix.xmixi.gln) v(xmix.xmixq.glp) v(xmix.xmixq.gln)

* 90 ns: start-up is judged to 81.5 ns, then the last 20 LO periods give the final LO
tran 4p 90n 0 4p
wrdata startup_iq.dat v(xmix.xmixi.glp) v(xmix.xmixi.gln) v(xmix.xmixq.glp) v(xmix.xmixq.gln)
.endc
.end
