* iwafe input reflection in 50 ohm over the band
.include netlist/iwafe.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50
rlop lop 0 50
rlon lon 0 50
xfe vdd 0 iref rf lop lon ifp ifn iwafe
rif ifp ifn 2k
cif ifp ifn 2p

.control
ac lin 17 2.40e9 2.48e9
let s11_db = db(2 * v(rf) - 1)
let s11_max_db = vecmax(s11_db)
let s11_center_db = s11_db[8]
print s11_max_db s11_center_db
.endc
.end
