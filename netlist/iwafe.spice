* iwafe: the core with its four lumped coils
.include coil.spice
.include iwafe_core.spice

.subckt iwafe vdd vss iref rf lop lon ifp ifn
xcore vdd vss iref gate source d1 s2 lna_out lop lon ifp ifn iwafe_core
xlg rf gate coil l=6.4n
xls source vss coil l=1.5n
xlin d1 s2 coil l=3n
xld vdd lna_out coil l=6.8n
.ends iwafe
