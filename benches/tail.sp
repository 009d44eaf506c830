* Share of the LNA output current that reaches the quad tails, quad held in one LO state
.include netlist/coil.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50
rlop lop 0 50
rlon lon 0 50

* iwafe_core laid out again with an ammeter between the LNA and the mixer
xlg rf gate coil l={coil_lg}
xls source 0 coil l={coil_ls}
xlin d1 s2 coil l={coil_lin}
xld vdd lna_out coil l={coil_ld}
xbias vdd 0 iref vg vcg vmir vlo vq vsf iwafe_bias
xlna vdd 0 gate source d1 s2 lna_drain vg vdd iwafe_lna
vsense lna_drain lna_out 0
xmix vdd 0 lna_out lop lon mixp mixn vcg vmir vlo vq iwafe_mixer
xbuf vdd 0 mixp mixn ifp ifn vsf iwafe_ifbuf
rif ifp ifn 2k
cif ifp ifn 2p

* LO held with glp high
bhold_p xmix.glp 0 v = v(vlo) + 0.42
bhold_n xmix.gln 0 v = v(vlo) - 0.42

.control
ac lin 9 2.40e9 2.48e9

* Tail currents from the drop on the 55 mohm series resistor inside each Ct
let tail_a = (v(xmix.na) - v(xmix.xcta.1)) / 0.055
let tail_b = (v(xmix.nb) - v(xmix.xctb.1)) / 0.055
let share = mag(tail_a - tail_b) / mag(i(vsense))
let tail_share_min = vecmin(share)
let tail_share_max = vecmax(share)
let lna_gm = mag(i(vsense) / v(rf))
let lna_gm_ms = lna_gm[4] * 1000
print tail_share_min tail_share_max lna_gm_ms
.endc
.end
