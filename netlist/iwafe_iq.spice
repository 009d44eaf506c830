* iwafe_iq: the quadrature core with its four lumped coils, as in iwafe
.include coil.spice
.include iwafe_iq_core.spice

.subckt iwafe_iq vdd vss iref rf lo2p lo2n ifip ifin ifqp ifqn
xcore vdd vss iref gate source d1 s2 lna_out lo2p lo2n ifip ifin ifqp ifqn iwafe_iq_core
xlg rf gate coil l={coil_lg}
xls source vss coil l={coil_ls}
xlin d1 s2 coil l={coil_lin}
xld vdd lna_out coil l={coil_ld}
.ends iwafe_iq
