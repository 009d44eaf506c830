* iwafe: the core with its four lumped coils
.include coil.spice
.include iwafe_core.spice

.subckt iwafe vdd vss iref rf lop lon ifp ifn
xcore vdd vss iref gate source d1 s2 lna_out lop lon ifp ifn iwafe_core
xlg rf gate coil l={coil_lg}
xls source vss coil l={coil_ls}
xlin d1 s2 coil l={coil_lin}
xld vdd lna_out coil l={coil_ld}
.ends iwafe
