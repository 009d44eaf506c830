LNA stability factor mu from 0.1 to 10 GHz, rf to lna_out, LNA and its coils alone

.include netlist/coil.spice

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias vdd 0 iref vg vcg vmir vlo vq vsf iwafe_bias

* LNA and its coils
xlg rf gate coil l={coil_lg}
xls source 0 coil l={coil_ls}
xlin d1 s2 coil l={coil_lin}
xld vdd lna_out coil l={coil_ld}
xlna vdd 0 gate source d1 s2 lna_out vg vdd iwafe_lna

* ports
vport1 rf 0 dc 0 ac 1 portnum 1 z0 50
cblock lna_out port2 1n
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
sp dec 50 1e8 1e10

* mu = (1 - |S11|^2) / (|S22 - conj(S11) D| + |S12 S21|)
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - s11conj*delta) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"
.endc

.end
