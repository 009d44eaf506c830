* iwafe: the core with its four lumped coils
.include coil.spice
.include iwafe_core.spice

.subckt iwafe vdd vss iref rf lop lon ifp ifn
xcore vdd vss iref gate source d1 s2 lna_out lop lon ifp ifn iwafe_core
xlg rf gate coil l=8n
xls source vss coil l=0.7n
xlin d1 s2 coil l=5n
xld vdd lna_out coil l=5n
.ends iwafe
